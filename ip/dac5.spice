.subckt dac5 VDD VSS VBP VS D0 D1 D2 D3 D4

* bias diode
* same device as every unit, 15 nA from the soc bias
xdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bit inverters
* long channel for low leakage, the inputs are static
xinvn0 D0B D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp0 D0B D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn1 D1B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp1 D1B D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn2 D2B D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp2 D2B D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn3 D3B D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp3 D3B D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvn4 D4B D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp4 D4B D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* group switches
* wide for a small drop at 240 nA with little VSG at ss_cold, l=0.35 to keep off-leakage in the fA range
xsw0 VS D0B G0 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw1 VS D1B G1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw2 VS D2B G2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw3 VS D3B G3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw4 VS D4B G4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* unit sources, 15 nA each
xu0_1 G0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

xu1_1 G1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu1_2 G1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

xu2_1 G2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu2_2 G2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu2_3 G2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu2_4 G2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

xu3_1 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_2 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_3 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_4 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_5 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_6 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_7 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu3_8 G3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

xu4_1 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_2 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_3 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_4 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_5 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_6 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_7 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_8 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_9 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_10 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_11 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_12 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_13 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_14 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_15 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xu4_16 G4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends dac5
