* calibration logic, compiled by Verilator, in d_cosim
* The bridge outputs drive through 2 kOhm, about a small standard cell.
.subckt xo_logic clk rst_n amp_raw det_en d0 d1 d2 d3 d4 amp_ok locked fail clk_en level=1.8
abridge_in [amp_raw rst_n clk] [amp_raw_d rst_n_d clk_d] logic_in
acalibration [amp_raw_d rst_n_d clk_d] [clk_en_d amp_ok_d fail_d locked_d det_en_d d4_d d3_d d2_d d1_d d0_d] xo_cal
abridge_out [clk_en_d amp_ok_d fail_d locked_d det_en_d d4_d d3_d d2_d d1_d d0_d]
+ [clk_en_a amp_ok_a fail_a locked_a det_en_a d4_a d3_a d2_a d1_a d0_a] logic_out
rclk_en clk_en_a clk_en 2k
ramp_ok amp_ok_a amp_ok 2k
rfail fail_a fail 2k
rlocked locked_a locked 2k
rdet_en det_en_a det_en 2k
rd4 d4_a d4 2k
rd3 d3_a d3 2k
rd2 d2_a d2 2k
rd1 d1_a d1 2k
rd0 d0_a d0 2k
.model logic_in adc_bridge in_low={0.3 * level} in_high={0.7 * level}
.model logic_out dac_bridge out_low=0 out_high={level} t_rise=2n t_fall=2n
.model xo_cal d_cosim simulation="$ROOT/build/cosim/xo_cal_cosim.so"
.ends xo_logic
