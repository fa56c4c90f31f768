.subckt amp_cmp VDD VSS VBP CLK DET_EN VDET VREP VREF AMP_OK

* enable and clock gate
xenn ENB DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xenp ENB DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn1 CLKN CLK GN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgn2 GN DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp1 CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgp2 CLKN DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcn CLKE CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcp CLKE CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* tail clock
* The tails run through the precharge, so that each tail node starts the evaluation at its
* own operating point and both pairs pass the same charge. They stop once S or R is set, so
* that P, Q and the tails never fall far enough to invert the input channels, whose charge
* would kick the high-impedance gates. The pull-up is starved because S and R rise slowly.
xtps CT0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtp2 CT2 S CT0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtp3 CLKT R CT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn2 CLKT S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtn3 CLKT R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reference followers
* same follower and bias stack as the detector, about 0.73 nA each
xrhen RHS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb1 RHB1 VBP RHS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb2 RHB2 VBP RHB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb3 RHB3 VBP RHB2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb4 RHB4 VBP RHB3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb5 RHB5 VBP RHB4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb6 RHB6 VBP RHB5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb7 RHB7 VBP RHB6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrhb8 REFHI VBP RHB7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfh VSS VREF REFHI REFHI sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

xrlen RLS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb1 RLB1 VBP RLS VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb2 RLB2 VBP RLB1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb3 RLB3 VBP RLB2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb4 RLB4 VBP RLB3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb5 RLB5 VBP RLB4 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb6 RLB6 VBP RLB5 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb7 RLB7 VBP RLB6 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlb8 REFLO VBP RLB7 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfl VSS VSS REFLO REFLO sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* reference hold
* about 1 pF each, so that the kick of the input pair at each clock edge stays well under 1 mV
xchi VSS REFHI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
xclo VSS REFLO VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* tail bias
* four long units in series, about 1.6 nA into the nfet diode
xbsw BT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbp1 BP1 VBP BT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbp2 BP2 VBP BP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbp3 BP3 VBP BP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbp4 VBN VBP BP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbn1 VBN VBN BN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbn2 BN1 VBN BN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbn3 BN2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xboff VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the stack's inner nodes are held too: left floating with every device off, they drifted
* away from VSS in ngspice at ff_hot and cut the time step by a hundred
xbkeep1 BN1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbkeep2 BN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* tails
* long stacks near moderate inversion, because the ratio of the two tails scales the 60 mV threshold
xta1 TA1 VBN TA2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xta2 TA2 VBN TA3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xta3 TA3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtasw TAILA CLKT TA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xtb1 TB1 VBN TB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtb2 TB2 VBN TB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtb3 TB3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbsw TAILB CLKT TB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pairs
* 12 um2 each for about 1.5 mV sigma of offset a pair
xma1 P VREP TAILA VSS sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xma2 Q VDET TAILA VSS sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb1 P REFLO TAILB VSS sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb2 Q REFHI TAILB VSS sky130_fd_pr__nfet_01v8 w=4 l=3 as=1.16 ad=1.16 ps=8.58 pd=8.58

* latch
xln1 X Y P VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xln2 Y X Q VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp1 X Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlp2 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge
* l=0.5 keeps off-leakage well below the nanoamp tails at ff_hot
xrx X CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xry Y CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrp P CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrq Q CLKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decision latch
* X and Y only fall part of the way on nanoamp tails, so they drive pmos gates alone. The
* pull-ups are starved from VBP and each keeper is held by the other output.
xdxs XD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdxp S X XD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdxk S R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdxr S CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xdys YD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdyp R Y YD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdyk R S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdyr R CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* sr latch
* cross-coupled inverters on their own 6 nA pull-ups, set and reset by nfets on S and R
xoks OKS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokp OK OKB OKS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokn OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokr OK R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokbs OKBS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokbp OKB OK OKBS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokbn OKB OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xokbr OKB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output driver
xon AMP_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xop AMP_OK OKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* wire loads
cw_refhi REFHI VSS 20f
cw_reflo REFLO VSS 20f
cw_vbn VBN VSS 20f
cw_x X VSS 2f
cw_y Y VSS 2f
cw_p P VSS 2f
cw_q Q VSS 2f
cw_s S VSS 5f
cw_r R VSS 5f
cw_ok OK VSS 5f
cw_okb OKB VSS 5f
cw_clkt CLKT VSS 5f

.ends amp_cmp
