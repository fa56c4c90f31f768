.subckt xout_servo VDD VSS VBP VS XIN XOUT

* mid-rail reference
* two nfet stacks carry one current, so VMID sits near VS / 2. The upper stack's body is VSS like the lower one's,
* and its eightfold width makes up for its body effect: VMID stays within 13 mV of VS / 2 for VS of 0.55 to 1.1 V
* at every corner. An isolated pwell on VMID would match exactly, but its junctions on that picoampere node
* held ngspice to nanosecond steps while VS charged after power-up
xmidhi1 VS VS MIDHI VSS sky130_fd_pr__nfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmidhi2 MIDHI VS VMID VSS sky130_fd_pr__nfet_01v8 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmidlo1 VMID VMID MIDLO VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmidlo2 MIDLO VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* low-pass tail
* sixteen l=20 units in series, about 0.37 nA
xlpt1 LPT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt2 LPT2 VBP LPT1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt3 LPT3 VBP LPT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt4 LPT4 VBP LPT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt5 LPT5 VBP LPT4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt6 LPT6 VBP LPT5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt7 LPT7 VBP LPT6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt8 LPT8 VBP LPT7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt9 LPT9 VBP LPT8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt10 LPT10 VBP LPT9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt11 LPT11 VBP LPT10 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt12 LPT12 VBP LPT11 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt13 LPT13 VBP LPT12 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt14 LPT14 VBP LPT13 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt15 LPT15 VBP LPT14 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpt16 LPTAIL VBP LPT15 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* xout low-pass
* follower-integrator: the xout swing saturates the pair, so the output slews at 0.37 nA into about 0.3 pF
* and settles on the median of xout with about 20 mV of ripple
xlpin LPM XOUT LPTAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlpfb XLP XLP LPTAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlpma LPM LPM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpmb XLP LPM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlpc VDD XLP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58

* transconductor tail
* thirty-two l=20 units in series, about 0.18 nA, which sets about 2.6 nS and 0.18 nA of range, so the loop
* crosses near 150 Hz through the crystal's c0 and the low-pass pole stays above it
xgmt1 GMT1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt2 GMT2 VBP GMT1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt3 GMT3 VBP GMT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt4 GMT4 VBP GMT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt5 GMT5 VBP GMT4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt6 GMT6 VBP GMT5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt7 GMT7 VBP GMT6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt8 GMT8 VBP GMT7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt9 GMT9 VBP GMT8 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt10 GMT10 VBP GMT9 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt11 GMT11 VBP GMT10 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt12 GMT12 VBP GMT11 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt13 GMT13 VBP GMT12 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt14 GMT14 VBP GMT13 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt15 GMT15 VBP GMT14 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt16 GMT16 VBP GMT15 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt17 GMT17 VBP GMT16 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt18 GMT18 VBP GMT17 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt19 GMT19 VBP GMT18 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt20 GMT20 VBP GMT19 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt21 GMT21 VBP GMT20 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt22 GMT22 VBP GMT21 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt23 GMT23 VBP GMT22 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt24 GMT24 VBP GMT23 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt25 GMT25 VBP GMT24 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt26 GMT26 VBP GMT25 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt27 GMT27 VBP GMT26 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt28 GMT28 VBP GMT27 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt29 GMT29 VBP GMT28 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt30 GMT30 VBP GMT29 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt31 GMT31 VBP GMT30 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmt32 GMTAIL VBP GMT31 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* transconductor into xin
xgmlp GMA XLP GMTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgmmid XIN VMID GMTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgmda GMA GMA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgmdb XIN GMA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends xout_servo
