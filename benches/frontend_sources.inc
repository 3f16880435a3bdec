* Homrex front-end benches: sources, next-stage loads and bank timing

* Each bench sets code (pedestal DAC), half_on, gate_open and reset_a_dc
* (1 to leave bank A out of reset in the dc operating point).

* supply, reference and levels
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
vgnd vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
vrs vrs_s 0 1.35
rrs vrs_s vreset 10
vth vth_s 0 0.75
rth vth_s vthr 10

* receiving diodes of the comparator and buffer currents
xlib0 ib_cmp0 ib_cmp0 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib1 ib_cmp1 ib_cmp1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib2 ib_cmp2 ib_cmp2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlib3 ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* comparator input and mux switch on every held cap
cla0 hold_a0 0 30f
cla1 hold_a1 0 30f
cla2 hold_a2 0 30f
cla3 hold_a3 0 30f
clb0 hold_b0 0 30f
clb1 hold_b1 0 30f
clb2 hold_b2 0 30f
clb3 hold_b3 0 30f

* static logic through 50 ohm
vc0 c0s 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rc0 c0s code0 50
vc1 c1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rc1 c1s code1 50
vc2 c2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rc2 c2s code2 50
vc3 c3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rc3 c3s code3 50
vc4 c4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rc4 c4s code4 50
vc5 c5s 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rc5 c5s code5 50
vhf hfs 0 {vdd * half_on}
rhf hfs half 50
vgo gos 0 {vdd * gate_open}
rgo gos gate_on 50

* Clock and bank timing as the drivers give it. Window k starts at the clock
* rise, 15 ns + 25 ns k, and
* bank A integrates the even windows. The bank about to integrate leaves reset
* by the window start, its steering edge follows 0.3 ns later (make before
* break), and the held bank is reset from 14.5 ns into the window. The dc
* values (A steered, B held in reset) serve the ac and noise analyses.
vck cks 0 dc 0 pulse(0 {vdd} 14.75n 0.5n 0.5n 12n 25n)
rck cks clk 50
vsa sas 0 dc {vdd} pulse(0 {vdd} 15.3n 0.5n 0.5n 24.7n 50n)
rsa sas steer_a 50
vsb sbs 0 dc 0 pulse({vdd} 0 15.5n 0.5n 0.5n 24.3n 50n)
rsb sbs steer_b 50
vra ras 0 dc {vdd * reset_a_dc} pulse({vdd} 0 4.5n 0.5n 0.5n 9.5n 50n)
rra ras rst_a_n 50
vrb rbs 0 dc 0 pulse({vdd} 0 29.5n 0.5n 0.5n 9.5n 50n)
rrb rbs rst_b_n 50

* photomultiplier anode capacitance; each bench adds its own current source
canode anode 0 10p
