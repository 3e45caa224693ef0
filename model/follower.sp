* follower error against the int level, for the model

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vnwell vnw 0 {vdd}
iiref iref 0 1u
riref iref 0 100meg
xbias iref vbp vq vdd 0 bias

* PINS
* Clear stays high, so the reset pair ties int to vrst, which the sweep moves.
vrstsrc vrst 0 0.15
vrefl vrefl 0 0.2
vrefh vrefh 0 0.3
vclear clear 0 {vdd}
vrange range 0 0
vhold hold 0 {vdd}
vxfer xfer 0 0
vswl swl 0 {vdd}
vswh swh 0 0
vsel sel 0 {vdd}

* FOLLOWER WITH ITS LOAD
xcell hold xfer swh swl clear range vrst vrefl vrefh int guard vnw vdd 0 counter_cell
xota int guard guard vbp vnw vdd 0 ota
xreadout int sel col 0 readout
xcolumn col vbp vdd column
cwguard guard 0 2f
cwguardwell guard vnw 19f
cwvrstwell vrst vnw 5f
cwint int 0 2f
cwcol col 0 300f

.control
dc vrstsrc 0.15 0.55 0.1
let error_mv = 1000*(v(guard) - v(int))
let index = 0
foreach level 150 250 350 450 550
  let value = error_mv[index]
  echo e_at{$level}_mv = $&value
  let index = index + 1
end
let int_first = v(int)[0]
let int_last = v(int)[4]
print int_first int_last
.endc
.end
