Homrex front end: range-0 output noise over one 25 ns window
.include $ROOT/spice/frontend.spice

.param code = 32 half_on = 0 gate_open = 1 reset_a_dc = 1
.include $ROOT/benches/frontend_sources.inc

* bank A steered with its reset open; hold_a0 sits at mid-window on a source whose current is the output
vha ha 0 1.05
vmeas ha hold_a0 0
hout out 0 vmeas 1
vh1 ha1 0 1.05
rh1 ha1 hold_a1 1k
vh2 ha2 0 1.05
rh2 ha2 hold_a2 1k
vh3 ha3 0 1.05
rh3 ha3 hold_a3 1k

* anode: 10 pF, no light
ianode anode 0 dc 0 ac 0

xfe anode hold_a0 hold_a1 hold_a2 hold_a3 hold_b0 hold_b1 hold_b2 hold_b3
+ steer_a steer_b rst_a_n rst_b_n gate_on half code0 code1 code2 code3 code4 code5
+ iref vreset vthr vpre ib_cmp0 ib_cmp1 ib_cmp2 ib_buf clk flag_a0 flag_a1 flag_a2 flag_b0 flag_b1 flag_b2
+ vdd vss frontend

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
