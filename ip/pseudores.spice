.subckt pseudores A B RST_N VDD VSS

* back-to-back pair
* at l = 1 um and vgs = 0 the channel leaks only fA, so the drain junctions and the open switch set the
* conductance (about 310 GOhm at ff_hot) and channel mismatch does not move it
xma MID A A A sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb MID B B B sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset inverter
xinvn RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reset switch
* nfet only, since at XIN levels the pfet half of a transmission gate never turns on
* both devices share an isolated pwell tied to their middle node, so that every path from A to B crosses a reverse-biased
* junction and the open switch passes only leakage either way. A pwell on A or B is a diode that rectifies the swing.
xsw1 A RST T T sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw2 T RST B T sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends pseudores
