.include dac5.spice
.include pierce_inv.spice
.include pseudores.spice
.include xout_servo.spice

.subckt xo_core VDD VSS IBIAS XIN XOUT VBP RST_N D0 D1 D2 D3 D4

* bias tie
* IBIAS and VBP are one net, joined by a short metal1 strap so that both stay ports
rstrap IBIAS VBP sky130_fd_pr__res_generic_m1 w=1 l=2

xdac VDD VSS VBP VS D0 D1 D2 D3 D4 dac5
xinv XIN XOUT VS VSS pierce_inv
xbias XIN XOUT RST_N VDD VSS pseudores
xservo VDD VSS VBP VS XIN XOUT xout_servo

* load capacitors
* 16 x 1.37 pF each side, 22 pF with the inverter gates and wiring
xc1_1 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_2 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_3 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_4 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_5 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_6 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_7 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_8 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_9 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_10 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_11 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_12 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_13 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_14 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_15 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc1_16 XIN VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

xc2_1 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_2 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_3 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_4 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_5 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_6 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_7 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_8 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_9 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_10 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_11 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_12 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_13 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_14 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_15 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xc2_16 XOUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

.ends xo_core
