* Homrex front end: gate switch and input loop, splitter, steering, held caps, pedestal DAC, bias

.subckt frontend anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss

* gate switch, input loop and gate-line driver, sensing in directly
xis anode in in gl gate_on vref vcas pbs nb vdd vss input_stage

* pull-down on in after a large pulse
xcatch in vref pbs vdd vss in_catch

* 128 units: 64, 16, 4 and 1 to the ranges, 43 to the dump
xsp in gl r0 r1 r2 r3 dump vss splitter

* tracking gate lines, cascode slices, clamps, dump diode, standing-share injection
xst r0 r1 r2 r3 dump gl hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b pbs pinj nb vdd vss ncs nbs vreset steering

* held caps, one cell a range
xi0 hold_a0 hold_b0 rst_a_n rst_b_n vreset vdd vss integrator
xi1 hold_a1 hold_b1 rst_a_n rst_b_n vreset vdd vss integrator
xi2 hold_a2 hold_b2 rst_a_n rst_b_n vreset vdd vss integrator
xi3 hold_a3 hold_b3 rst_a_n rst_b_n vreset vdd vss integrator

* Overflowed caps are lifted back to vreset late in their window, so every
* range node is at its level when the other bank takes over
xova hold_a0 hold_a1 hold_a2 hold_a3 flag_a0 flag_a1 flag_a2 flag_a3 rst_a_n steer_a clk gate_on
+ vthr vreset vdd vss overflow
xovb hold_b0 hold_b1 hold_b2 hold_b3 flag_b0 flag_b1 flag_b2 flag_b3 rst_b_n steer_b clk gate_on
+ vthr vreset vdd vss overflow

* pedestal sink on in
xdac in code0 code1 code2 code3 code4 code5 half dref vdd vss pedestal_dac

* reference mirrors, standing sink, levels
xb iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf in pinj pbs nb ncs nbs vref vcas dref vdd vss bias

.ends frontend
