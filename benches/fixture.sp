* DEFAULTS
* A deck overrides these after its .include of this file, since the last .param wins.
.param tclear=300n clearon=1 trange=1 coarse=0 tseloff=1 tselon=2

* SUPPLIES
* vsrc comes from the deck, quiet or with ripple. The two rails are split by ammeters only.
rsupply vsrc vdd 1
vpixel vdd vddpix 0
vcolumn vdd vddcol 0
vnwsrc nwsrc 0 {vdd}
rnw nwsrc vnw 1k
cnw vnw 0 10p

* REFERENCES
vrstsrc rstsrc 0 0.15
rrst rstsrc vrst 200
crst vrst 0 2p
vreflsrc reflsrc 0 0.2
rrefl reflsrc vrefl 200
crefl vrefl 0 2p
vrefhsrc refhsrc 0 0.3
rrefh refhsrc vrefh 200
crefh vrefh 0 2p

* BIAS CURRENT
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 50f

* DIGITAL PINS
vclearsrc clearsrc 0 pwl(0 {vdd*clearon} {tclear} {vdd*clearon} {tclear+1n} 0)
rclear clearsrc clear 1k
vrangesrc rangestep 0 pwl(0 0 {trange} 0 {trange+1n} {vdd*coarse})
* A deck that toggles range several times drives rangewave from 0 to 1. It rests at 0 V in
* the others, where this source adds nothing.
erangewave rangesrc rangestep rangewave 0 {vdd}
rrangewave rangewave 0 1meg
rrange rangesrc range 1k
vselsrc selsrc 0 pwl(0 {vdd} {tseloff} {vdd} {tseloff+1n} 0 {tselon} 0 {tselon+1n} {vdd})
rsel selsrc sel 1k

* SPAD
.param vbd=12 vex=1.5
vcathodesrc cathodesrc 0 {vbd+vex}
rcathode cathodesrc cathode 1k
ccathode cathode 0 1p
xspad cathode anode trig spad vbd={vbd}

* CHANNEL
xchan anode iref vrst vrefl vrefh clear range sel col vnw vddpix vddcol 0 channel
