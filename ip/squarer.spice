.subckt squarer VDD VSS VBP RST_N XOUT CLK_OUT

* coupling capacitor
* 1 pF against about 25 fF at IN, so the 1.3 nA servo moves IN by only 20 mV in a half period
xcc XOUT IN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* nmos bias, 4.4 nA
* fractions of 15 nA come from series stacks of the diode's own size, because narrow pfet_01v8 mirrors do not scale with w
xbp1 BP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp2 VBN VBP BP1 VDD sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset inverter
xrstn RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrstp RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 1, 8.8 nA up against 4.4 nA down
* xs1p sets the gain, and both edges move at 4.4 nA
xs1pa S1PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1pb S1P VBP S1PA VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1p S1 IN S1P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs1n S1 IN S1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs1nl S1N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset switch across stage 1
* stacked long devices, so that the open switch leaks far less than the servo current
xsw1 IN RST SWM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsw2 SWM RST S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 2, 4.4 nA each way
xs2pa S2PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2pb S2P VBP S2PA VDD sky130_fd_pr__pfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2p S2 S1 S2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs2n S2 S1 S2N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs2nl S2N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stage 3, 8.8 nA each way
xs3pa S3PA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3pb S3P VBP S3PA VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3p S3 S2 S3P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3n S3 S2 S3N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3nl1 S3N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3nl2 S3N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output stage, 15 nA each way into 50 fF
xs4pl S4P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4p CLK_OUT S3 S4P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs4n CLK_OUT S3 S4N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs4nl1 S4N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4nl2 S4N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4nl3 S4N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* servo current, 1.3 nA each way
xqd1 QD1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqd2 QD2 VBN QD1 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqd3 QD3 VBN QD2 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqd4 VQP VBN QD3 VSS sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
xqp VQP VQP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=8 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xqpc VQN VQP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=8 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xqn VQN VQN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* duty servo into IN
* four inversions from IN, so the servo reads CLK_OUT itself, sinks while it is high and sources while it is low
* switches sit at the rails and the limiters at IN, so no collapsed node dumps charge into IN
* l=9.5 against 8 on its diode sets the down charge about 5% below the up charge, which centres the duty at every corner
xcsp CPP CLK_OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclp IN VQP CPP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=8 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xcln IN VQN CPN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=9.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xcsn CPN CLK_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire loads
cwire_in IN VSS 10f
cwire_vbn VBN VSS 20f
cwire_vqp VQP VSS 10f
cwire_vqn VQN VSS 10f
cwire_s1 S1 VSS 10f
cwire_s2 S2 VSS 10f
cwire_s3 S3 VSS 10f

.ends squarer
