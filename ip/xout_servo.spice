.subckt xout_servo VDD VSS VBP VS XIN XOUT

* mid-rail reference
* two equal nfet stacks carry one current, the upper one in an isolated pwell on VMID, so VMID sits at VS / 2.
* Each takes 0.06 to 2 nA from VS over the corners while locked, far above the leakage at VMID
xmidhi1 VS VS MIDHI VMID sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmidhi2 MIDHI VS VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmidlo1 VMID VMID MIDLO VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmidlo2 MIDLO VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* low-pass tail
* eight l=20 units in series, about 0.73 nA
xlpt1 LPT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt2 LPT2 VBP LPT1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt3 LPT3 VBP LPT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt4 LPT4 VBP LPT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt5 LPT5 VBP LPT4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt6 LPT6 VBP LPT5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt7 LPT7 VBP LPT6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt8 LPTAIL VBP LPT7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* xout low-pass
* follower-integrator: the xout swing saturates the pair, so the output slews at 0.73 nA / 0.5 pF and
* settles on the median of xout with about 20 mV of ripple
xlpin LPM XOUT LPTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlpfb XLP XLP LPTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlpma LPM LPM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpmb XLP LPM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpc VDD XLP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58

* transconductor tail
xgmt1 GMT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt2 GMT2 VBP GMT1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt3 GMT3 VBP GMT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt4 GMT4 VBP GMT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt5 GMT5 VBP GMT4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt6 GMT6 VBP GMT5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt7 GMT7 VBP GMT6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt8 GMTAIL VBP GMT7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* transconductor pair
xgmlp GMA XLP GMTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgmmid GMB VMID GMTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgmda GMA GMA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmdb GMB GMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmfold GMP GMB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmdp GMP GMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output into xin
* four devices in series pass a quarter of each side, about 2.6 nS and 0.18 nA of range, so the loop
* crosses near 1 krad/s through the crystal's c0 and the low-pass pole stays above it
xoutn1 XIN GMA OUTN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutn2 OUTN1 GMA OUTN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutn3 OUTN2 GMA OUTN3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutn4 OUTN3 GMA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutp1 XIN GMP OUTP1 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutp2 OUTP1 GMP OUTP2 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutp3 OUTP2 GMP OUTP3 VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutp4 OUTP3 GMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends xout_servo
