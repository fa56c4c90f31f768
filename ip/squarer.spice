.subckt squarer VDD VSS VBP RST_N XIN CLK_EN CLK_OUT

* coupling capacitor
* 75 fF, bottom plate on XIN, into about 10 fF at IN
* small on purpose: the servo ramps IN at about 13 mV/us, and its offset at each crossing shrinks as the swing
* grows, which cancels most of the drop of the stage-1 delay with amplitude
xcc XIN IN sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* nmos bias, 1.1 nA
* fractions of 15 nA come from series stacks of the diode's own size, because narrow pfet_01v8 mirrors do not scale with w
xbp1 BP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp2 BP2 VBP BP1 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp3 BP3 VBP BP2 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp4 BP4 VBP BP3 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp5 BP5 VBP BP4 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp6 BP6 VBP BP5 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp7 BP7 VBP BP6 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp8 VBN VBP BP7 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbn2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnc VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* reset inverter
xrstn RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstp RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 1, nmos input, 4.6 nA on the pmos side
* the nmos is not starved, so its current grows exponentially as IN rises and that edge hardly moves with amplitude
* w = 1 um starving devices hold their current within 5% over the corners, and their small area keeps the
* charge that the inner nodes draw each cycle low
xs1pl S1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1p S1 IN S1P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs1n S1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reset switch across stage 1
xsw1 IN RST SWM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw2 SWM RST S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 2
xs2pl S2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2p S2 S1 S2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs2n S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 3, latch clock
xs3pl S3P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3p S3 S2 S3P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3n S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* enable input
xenn ENI CLK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xenp ENI CLK_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* master latch, open while S1 and S3 are both low
* clocks sit at the rail and data at the latch node, so that no toggling stack node shares charge with a held node
xma1 MA1 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xma2 MA2 S1 MA1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xma3 MA3 RST MA2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xma4 X ENI MA3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmb1 MB1 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmb2 MB2 S1 MB1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmb3 XB CLK_EN MB2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* cross-coupled pair, its foot off while the latch is open
xmkp1 X XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmkn1 X XB MK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmkp2 XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmkn2 XB X MK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmf1 MK S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmf2 MK S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmrn X RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmrp XB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* slave latch, open while S1 and S3 are both high
xla1 LA1 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla2 LA2 S1 LA1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla3 LA3 RST_N LA2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xla4 ENB X LA3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb1 LB1 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb2 LB2 S1 LB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlb3 EN XB LB2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* cross-coupled pair, its head off while the latch is open
xlkn1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlkp1 ENB EN LK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlkn2 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlkp2 EN ENB LK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlh1 LK S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlh2 LK S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlrp ENB RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlrn EN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* clock gate, S3G held high while EN is low
* EN changes only while S2 is low, so CLK_OUT starts and stops with whole pulses
xs3gpl S3GP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3gp S3G S2 S3GP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3ge S3G EN S3GP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3gn S3G S2 S3GN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3gm S3GN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output stage, 15 nA up into 50 fF
xs4pl S4P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4p CLK_OUT S3G S4P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs4n CLK_OUT S3G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* duty servo into IN
* a steady 1.1 nA up from a copy of the bias stack, and one and a half times that down while S2 is high,
* which settles with CLK_OUT high for 51 to 57% of a period
* the up stack never switches, so none of its inner nodes can dump charge into IN
xcu1 CU1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu2 CU2 VBP CU1 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu3 CU3 VBP CU2 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu4 CU4 VBP CU3 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu5 CU5 VBP CU4 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu6 CU6 VBP CU5 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu7 CU7 VBP CU6 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcu8 IN VBP CU7 VDD sky130_fd_pr__pfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcd1 IN VBN CPN VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcd2 IN VBN CPN VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcd3 IN VBN CPN VSS sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcsn CPN S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads
cwire_in IN VSS 5f
cwire_vbn VBN VSS 10f
cwire_s1 S1 VSS 5f
cwire_s2 S2 VSS 5f
cwire_s3 S3 VSS 5f
cwire_s3g S3G VSS 5f

.ends squarer
