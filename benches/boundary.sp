Homrex front end: charge that crosses a window boundary or starts at the clock rise
.include $ROOT/spice/frontend.spice

.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 0
.include $ROOT/benches/frontend_sources.inc

* Window n starts at 15 ns + 25 ns n, A integrates the even windows. Pulses
* have 2 ns edges. References sit 5 ns into a window; a straddling pulse is
* centred on a boundary; an early pulse starts at the clock rise.
.param tw = 25n
.param q0 = 0.4p
.param q1 = 3.5p
ianode anode 0 pwl(0 0
+ {15n+3*tw+5n} 0 {15n+3*tw+7n} {q0/10n} {15n+3*tw+15n} {q0/10n} {15n+3*tw+17n} 0
+ {15n+4*tw+5n} 0 {15n+4*tw+7n} {q0/10n} {15n+4*tw+15n} {q0/10n} {15n+4*tw+17n} 0
+ {15n+7*tw-6n} 0 {15n+7*tw-4n} {2*q0/10n} {15n+7*tw+4n} {2*q0/10n} {15n+7*tw+6n} 0
+ {15n+10*tw-6n} 0 {15n+10*tw-4n} {2*q0/10n} {15n+10*tw+4n} {2*q0/10n} {15n+10*tw+6n} 0
+ {15n+12*tw} 0 {15n+12*tw+2n} {q0/10n} {15n+12*tw+10n} {q0/10n} {15n+12*tw+12n} 0
+ {15n+15*tw} 0 {15n+15*tw+2n} {q0/10n} {15n+15*tw+10n} {q0/10n} {15n+15*tw+12n} 0
+ {15n+18*tw+5n} 0 {15n+18*tw+7n} {q1/10n} {15n+18*tw+15n} {q1/10n} {15n+18*tw+17n} 0
+ {15n+19*tw+5n} 0 {15n+19*tw+7n} {q1/10n} {15n+19*tw+15n} {q1/10n} {15n+19*tw+17n} 0
+ {15n+21*tw-6n} 0 {15n+21*tw-4n} {2*q1/10n} {15n+21*tw+4n} {2*q1/10n} {15n+21*tw+6n} 0)

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

.control
* KLU: the same figures as Sparse 1.3 in two thirds of the time
option klu
save hold_a0 hold_b0 hold_a1 hold_b1
* 0.1 ns steps: every case moves by at most 0.1 point of its percentage against 20 ps (tt)
tran 0.1n 605n
echo "# window range drop_v" > boundary.dat
* windows 1 to 22, each read while held, 10 ns after it ends
let n = 1
while n < 23
  let tread = 15n + (n + 1) * 25n + 10n
  let even = n - 2 * floor(n / 2)
  if even eq 0
    meas tran h0 find v(hold_a0) at=$&tread
    meas tran h1 find v(hold_a1) at=$&tread
  else
    meas tran h0 find v(hold_b0) at=$&tread
    meas tran h1 find v(hold_b1) at=$&tread
  end
  let d0 = 1.35 - h0
  let d1 = 1.35 - h1
  echo "$&n 0 $&d0" >> boundary.dat
  echo "$&n 1 $&d1" >> boundary.dat
  let n = n + 1
end
.endc
.end
