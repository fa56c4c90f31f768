.include mean_follower.spice

.subckt amp_det VDD VSS VBP XIN RST_N DET_EN VDET VREP

* enable and reset inverters
xeninvn ENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xeninvp ENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstinvn RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstinvp RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* detector bias
* eight l=20 units in series, about 0.73 nA at tt
xdeten DETS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb1 DETB1 VBP DETS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb2 DETB2 VBP DETB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb3 DETB3 VBP DETB2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb4 DETB4 VBP DETB3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb5 DETB5 VBP DETB4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb6 DETB6 VBP DETB5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb7 DETB7 VBP DETB6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetb8 VDET VBP DETB7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* detector follower
* l=1 keeps the slope factor near 1.35 and vsg near 0.6 V, longer channels reach n = 2
xdet VSS XIN VDET VDET sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* detector hold capacitor
* 6 x 3.0 pF, 1.2 mV pp of ripple at 0.73 nA
xcdet1 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcdet2 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcdet3 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcdet4 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcdet5 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcdet6 VSS VDET VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* replica bias
* same stack as the detector
xrepen REPS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb1 REPB1 VBP REPS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb2 REPB2 VBP REPB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb3 REPB3 VBP REPB2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb4 REPB4 VBP REPB3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb5 REPB5 VBP REPB4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb6 REPB6 VBP REPB5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb7 REPB7 VBP REPB6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrepb8 VREP VBP REPB7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* replica follower
xrep VSS VLP VREP VREP sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* replica hold capacitor
xcrep1 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrep2 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrep3 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrep4 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrep5 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcrep6 VSS VREP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mean follower
* unity-gain follower-integrator in place of pseudo-resistors, whose 900x spread from ss_cold to ff_hot
* leaves no capacitor that both filters 32 kHz at ff_hot and settles within a dwell at ss_cold
xmean VDD VSS VBP ENB XIN VLP VLP mean_follower

* reset switch
* nfet only, pwell tied to the middle node as in pseudores
xsw1 XIN RST RSW RSW sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw2 RSW RST VLP RSW sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* hold precharge
* lifts both hold nodes above their level while RST_N is low, so that at release the followers pull them
* down within a few ms instead of charging 18 pF at 0.73 nA for tens of ms; l=4 holds the reset current near 1 uA
xpredet VDET RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xprerep VREP RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads
cwire_vdet VDET VSS 30f
cwire_vrep VREP VSS 30f
cwire_vlp VLP VSS 30f

.ends amp_det
