* Homrex controller in Icarus, behind its bridges

.subckt controller_cosim clk rst_n cmp0 sel0 sel1 bank_i rsta_i rstb_i cal_i half_i
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 range_i0 range_i1 done_i toggle_i vdd vss

* inputs sliced at half the supply
aread [clk rst_n cmp0 sel1 sel0] [d_clk d_rst_n d_cmp0 d_sel1 d_sel0] controller_read
.model controller_read adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* The 50 ps output delay stands in for the flip-flops' clock-to-output time.
acore [d_clk d_rst_n d_cmp0 d_sel1 d_sel0]
+ [d_bank d_rsta d_rstb d_cal d_half d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+  d_range0 d_range1 d_done d_toggle] controller_core
.model controller_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/controller_cosim.vvp"] delay=50p

* outputs as 100 ps ramps between the rails
awrite [d_bank d_rsta d_rstb d_cal d_half d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+  d_range0 d_range1 d_done d_toggle]
+ [bank_i rsta_i rstb_i cal_i half_i code_i0 code_i1 code_i2 code_i3 code_i4 code_i5
+  range_i0 range_i1 done_i toggle_i] controller_write
.model controller_write dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends controller_cosim
