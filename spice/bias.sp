.subckt bias iref vbp vq vdd vss

* REFERENCE DIODE
* Two unit fingers share iref, so each mirror finger in the array carries 0.5 uA. The OTA tail
* needs 2.5 uA, which whole 1 uA fingers cannot give, and a wider finger sits in another model bin.
* The diode closes through an nfet tie because vbp can sit 1.2 V below vdd at the slow cold
* corner, where a pfet tie would be off. The tie carries no DC current.
xmaster1 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, 0.5 uA
xmaster2 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger, 0.5 uA
xtie vbp vdd iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only passes gate charge

* QUENCH MASTER
xcopy1 vq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four unit fingers, 2 uA
xcopy2 vq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy3 vq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy4 vq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode vq vq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same unit as a quench finger, so 2 uA per finger

* VBP DECOUPLING
* vbp is shared by the column's pixels, and its wire couples to vss. Ten 5/4 pfets in inversion,
* about 2 pF from vbp to vdd, keep the tail current of every pixel still through a VDD edge.
xvbpcap1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 pF each in inversion
xvbpcap2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap6 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap7 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap8 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap10 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* WIRE LOAD ESTIMATES
cw_vbp vbp vss 2f
cw_vq vq vss 2f
.ends
