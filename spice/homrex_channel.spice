* Homrex channel top: front end, comparators, mux, buffer, drivers, controller

.subckt homrex_channel anode clk rst_n iref vreset vthr mant range0 range1 bank cal_done vdd vss

* front end: input loop, splitter, steering, integrators, pedestal DAC, bias
xfront anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

* held caps to the back end, estimated wire loads
cw_a0 hold_a0 vss 15f
cw_a1 hold_a1 vss 15f
cw_a2 hold_a2 vss 15f
cw_a3 hold_a3 vss 15f
cw_b0 hold_b0 vss 15f
cw_b1 hold_b1 vss 15f
cw_b2 hold_b2 vss 15f
cw_b3 hold_b3 vss 15f

* range comparators
xcmp0 hold_a0 hold_b0 vthr bank_sel rst_a_n rst_b_n strobe cr0 ib_cmp0 vdd vss comparator
xcmp1 hold_a1 hold_b1 vthr bank_sel rst_a_n rst_b_n strobe cr1 ib_cmp1 vdd vss comparator
xcmp2 hold_a2 hold_b2 vthr bank_sel rst_a_n rst_b_n strobe cr2 ib_cmp2 vdd vss comparator

* a flagged cap of the held bank reads as overflowed whatever its comparator says
xrsel cr0 cr1 cr2 bank_sel flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2 c0 c1 c2 vdd vss range_select

* mantissa path
xmux hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3 c0 c1 c2 bank_sel sample vpre
+ mux_out sel0 sel1 vdd vss mux
cw_mux mux_out vss 20f
xbuffer mux_out mant ib_buf vdd vss buffer
cw_mant mant vss 30f

* switch drivers and output ports
xdrivers clk bank_i rsta_i rstb_i cal_i half_i code_i0 code_i1 code_i2 code_i3 code_i4 code_i5
+ range_i0 range_i1 done_i
+ steer_a steer_b rst_a_n rst_b_n strobe sample bank_sel gate_on half code0 code1 code2 code3 code4 code5
+ range0 range1 bank cal_done vdd vss toggle_i drivers

* controller, SystemVerilog in d_cosim behind bridges
xcontroller clk rst_n c0 sel0 sel1 bank_i rsta_i rstb_i cal_i half_i
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 range_i0 range_i1 done_i toggle_i vdd vss controller_cosim

.ends homrex_channel
