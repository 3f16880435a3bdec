Homrex splitter: charge to range 3 against range 0 for a 50 pC pulse

.param r_unit = 400
.param i_pulse = {50p / 12n}
.param i_rest = 512u

xsplitter in gl r0 r1 r2 r3 dump 0 splitter

* Range nodes and dump held at 0.55 V through 400 ohm a unit, so every node
* moves alike with its share of the current, as behind the steering cascodes.
vr0 h0 0 0.55
rr0 h0 r0 {r_unit / 64}
vr1 h1 0 0.55
rr1 h1 r1 {r_unit / 16}
vr2 h2 0 0.55
rr2 h2 r2 {r_unit / 4}
vr3 h3 0 0.55
rr3 h3 r3 {r_unit}
vdump hd 0 0.55
rdump hd dump {r_unit / 43}

* gate line, level set in the control block
vgl gl_s 0 0.9
rgl gl_s gl 100

* anode side: standing sink and a 10 ns pulse with 2 ns edges from 20 ns
iin in 0 pwl(0 {i_rest} 20n {i_rest} 22n {i_rest + i_pulse} 32n {i_rest + i_pulse} 34n {i_rest})
cin in 0 10p

* Replica of one unit at the units' own gl, in and r0 levels, read for its
* vdsat only. Every unit shares gl and in, and each range node is one net.
egate rep_g 0 gl 0 1
esource rep_s 0 in 0 1
edrain rep_d 0 r0 0 1
xreplica rep_d rep_g rep_s 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

.control
save in gl r0 r1 r2 r3 dump i(vr0) i(vr1) i(vr2) i(vr3) i(vdump)
+ @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]

* gl trimmed until in rests at 0.32 V with its 4 uA a unit. That is the top
* of in's planned range, where the units have the least drain headroom.
set gl_level = 0.9
repeat 4
  alter vgl dc = $gl_level
  op
  let next = $gl_level + 0.32 - v(in)
  set gl_level = "$&next"
end
alter vgl dc = $gl_level
op
let in_rest = v(in)
echo "gl_rest_v = $gl_level"
echo "in_rest_v = $&in_rest"

tran 50p 100n

* saturation over the pulse top, range by range
let vdsat = @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]
let margin0 = v(r0) - v(in) - vdsat
let margin1 = v(r1) - v(in) - vdsat
let margin2 = v(r2) - v(in) - vdsat
let margin3 = v(r3) - v(in) - vdsat
let margin_dump = v(dump) - v(in) - vdsat
meas tran low0 min margin0 from=22n to=32n
meas tran low1 min margin1 from=22n to=32n
meas tran low2 min margin2 from=22n to=32n
meas tran low3 min margin3 from=22n to=32n
meas tran low_dump min margin_dump from=22n to=32n
let unsaturated = 64 * (low0 lt 0) + 16 * (low1 lt 0) + 4 * (low2 lt 0) + (low3 lt 0) + 43 * (low_dump lt 0)
compose lows values $&low0 $&low1 $&low2 $&low3 $&low_dump
let saturation_margin_mv = 1000 * vecmin(lows)
echo "saturation_margin_mv = $&saturation_margin_mv"
echo "units_unsaturated = $&unsaturated"

* pulse charge: drain charge from 20 to 100 ns less the rest current's
let i0 = -i(vr0)
let i3 = -i(vr3)
meas tran rest0 avg i0 from=10n to=20n
meas tran rest3 avg i3 from=10n to=20n
meas tran all0 integ i0 from=20n to=100n
meas tran all3 integ i3 from=20n to=100n
let q0_pc = (all0 - rest0 * 80n) * 1e12
let q3_pc = (all3 - rest3 * 80n) * 1e12
echo "q0_pc = $&q0_pc"
echo "q3_pc = $&q3_pc"

if unsaturated eq 0
  let ratio3_error_pct = (q3_pc / q0_pc * 64 - 1) * 100
  echo "ratio3_error_pct = $&ratio3_error_pct"
end
.endc
.end
