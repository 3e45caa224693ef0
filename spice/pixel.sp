.subckt pixel anode vq vbp vrst vrefl vrefh clear range sel col vnw vdd vss
xquench anode vq vss quench
xshaper anode range clear vq vbp hold xfer swh swl vdd vss shaper
xcell hold xfer swh swl clear range vrst vrefl vrefh int guard vnw vdd vss counter_cell
xota int guard guard vbp vnw vdd vss ota
xreadout int sel col vss readout

* WELL JUNCTION ESTIMATES
* The guarded p-well (about 8 x 6 um) and the vrst p-well (3 x 3 um) to the deep n-well, at the
* kit's pw2dn junction capacitance with 1.6 V across. Magic does not extract them from the drawn
* cell, and the kit's diode subcircuit loses current at a node that is also a MOS body.
cwguardwell guard vnw 19f
cwvrstwell vrst vnw 5f

* WIRE LOAD ESTIMATES
cwanode anode vss 3f
cwint int vss 2f
cwguard guard vss 2f
cwhold hold vss 3f
cwxfer xfer vss 3f
cwswh swh vss 3f
cwswl swl vss 3f
.ends
