.subckt pseudores A B RST_N VDD VSS

* back-to-back pair
* near-minimum length on purpose: a long pfet_01v8 with vgs = 0 leaks too little, and the pair then sits at hundreds of GOhm
xma MID A A A sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmb MID B B B sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset inverter
xinvn RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reset switch
* nfet only, since at XIN levels the pfet half of a transmission gate never turns on
* each device sits in its own isolated pwell tied to A, because every source and drain has 1 TOhm (gbmin) to its bulk,
* and with the bulk on VSS that pulls pA out of XIN, more than the pair can return at tt and ss
xsw1 A RST T A sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw2 T RST B A sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends pseudores
