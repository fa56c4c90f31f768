.subckt mean_follower VDD VSS VBP ENB IN FB OUT

* tail bias
* about 2.5 nA, so that the tail keeps up with the xin swing
xtailen TAILS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtailb1 TAILB1 VBP TAILS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtailb2 TAIL VBP TAILB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair
* wells on vdd, because wells on tail put the gate-bulk capacitance between xin and tail and pull out low
* l=2 for loop gain, so the follower's error stays near 5 mV per V of input
xina MIR IN TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xinb OUT FB TAIL VDD sky130_fd_pr__pfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58

* mirror
* equal devices: mir sits at an nfet vgs near the pierce nfet's, so its drain voltage tracks the xin mean
* within about 20 mV at every corner and the follower's offset stays under 0.3 mV
xmira MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmirb OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mean capacitor
* 5 x 2.8 pF in inversion to vdd, 0.37 ms with the pair gm
xclp1 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xclp2 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xclp3 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xclp4 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xclp5 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* wire loads
cwire_tail TAIL VSS 10f
cwire_mir MIR VSS 20f

.ends mean_follower
