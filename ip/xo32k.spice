* calibration logic closes AMP_RAW to D0..D4, DET_EN and CLK_EN outside this netlist
.subckt xo32k VDD VSS IBIAS XIN XOUT VREF CLK RST_N DET_EN CLK_EN D0 D1 D2 D3 D4 AMP_RAW CLK_OUT
xcore VDD VSS IBIAS XIN XOUT VBP RST_N D0 D1 D2 D3 D4 xo_core
xdetector VDD VSS VBP XIN RST_N DET_EN VDET VREP amp_det
xcomparator VDD VSS VBP CLK DET_EN VDET VREP VREF AMP_RAW amp_cmp
xsquarer VDD VSS VBP RST_N XIN CLK_EN CLK_OUT squarer
.ends xo32k
