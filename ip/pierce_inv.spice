.subckt pierce_inv XIN XOUT VS VSS

* inverter
* weak inversion at 465 nA, IC about 0.02
xmn XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* short and wide to keep VSG low, since VS must stay 0.25 V under VDD at ss_cold
xmp XOUT XIN VS VS sky130_fd_pr__pfet_01v8 w=100 l=0.25 as=29 ad=29 ps=200.58 pd=200.58

* vs decoupling
* 26 x 6 pF in inversion, about 3 gm_p / w at the top code, so gm_p adds to gm_n
xcdec1 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec2 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec3 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec4 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec5 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec6 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec7 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec8 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec9 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec10 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec11 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec12 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec13 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec14 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec15 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec16 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec17 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec18 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec19 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec20 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec21 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec22 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec23 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec24 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec25 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcdec26 VSS VS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58

.ends pierce_inv
