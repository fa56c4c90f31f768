* SoC bias for a lone block: 15 nA out of a diode that matches the one in dac5
.subckt bias_ref vdd vss vbp
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibias vbp vss 15n
cvbp vbp vss 50f
.ends bias_ref
