Homrex front end: range-0 output noise over one 25 ns window
.include $ROOT/spice/frontend.spice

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

* static logic through 50 ohm: pedestal code 32, gate open
vc0 c0s 0 0
rc0 c0s code0 50
vc1 c1s 0 0
rc1 c1s code1 50
vc2 c2s 0 0
rc2 c2s code2 50
vc3 c3s 0 0
rc3 c3s code3 50
vc4 c4s 0 0
rc4 c4s code4 50
vc5 c5s 0 {vdd}
rc5 c5s code5 50
vhf hfs 0 0
rhf hfs half 50
vgo gos 0 {vdd}
rgo gos gate_on 50

* bank A integrating with its reset open; hold_a0 sits at mid-window on a source whose current is the output
vsa sas 0 {vdd}
rsa sas steer_a 50
vsb sbs 0 0
rsb sbs steer_b 50
vra ras 0 {vdd}
rra ras rst_a_n 50
vrb rbs 0 0
rrb rbs rst_b_n 50
vha ha 0 1.05
vmeas ha hold_a0 0
hout out 0 vmeas 1
vh1 ha1 0 1.05
rh1 ha1 hold_a1 1k
vh2 ha2 0 1.05
rh2 ha2 hold_a2 1k
vh3 ha3 0 1.05
rh3 ha3 hold_a3 1k
cla0 hold_a0 0 30f
clb0 hold_b0 0 30f
clb1 hold_b1 0 30f
clb2 hold_b2 0 30f
clb3 hold_b3 0 30f

* anode: 10 pF, no light
canode anode 0 10p
ianode anode 0 dc 0 ac 0

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf vdd vss frontend

.control
noise v(out) ianode dec 40 1e3 1e11
setplot noise1
* current noise into the range-0 cap, weighted by the window: |H(f)|^2 = (sin(pi f T)/(pi f))^2
let f = frequency
let tw = 25e-9
let w = (sin(pi*f*tw)/(pi*f))^2
let s = onoise_spectrum^2 * w
let n = length(f)
let acc = 0
let k = 1
while k < n
  let acc = acc + 0.5 * (s[k] + s[k-1]) * (f[k] - f[k-1])
  let k = k + 1
end
let range0_rms_mv = 1e3 * sqrt(acc) / 1e-12
echo "range0_rms_mv = $&range0_rms_mv"
.endc
.end
