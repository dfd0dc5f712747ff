* divider: trimmed feedback divider, operating point at every code (VOUT 1.800 V, gates at {vdd})
* Figures: vout_trip(code) = 1.2 * VOUT / FB for codes 0, 15, 16, 17, 31 and 16 with tst high; lsb_pct (mean
* step, % of the code-16 set point), dnl worst (LSB), monotonic (1/0), i_ua at VOUT 1.85 V, code 16.
* Limits from the Celhys architecture, Blocks (divider).
.param vdd=3.3
.include build/models_tt.spice
.include build/cells/divider.spice
.csparam vdd_v={vdd}

vout vout 0 1.8
* code: swept 0..31 in steps of 0.1; the bench (not the divider) decodes it into gate levels 0 or {vdd}, moving
* each gate linearly between adjacent codes so the sweep never jumps (a jump lets the behavioural poly model
* settle on a false operating point); the figures use the integer points only
vcode code 0 16
.func bit(n, k) {floor(n/k) - 2*floor(n/(2*k))}
.func gate(c, k) {(1 - (c - floor(c)))*bit(floor(c), k) + (c - floor(c))*bit(floor(c) + 1, k)}
bt0 t0 0 v = {vdd}*gate(v(code), 1)
bt1 t1 0 v = {vdd}*gate(v(code), 2)
bt2 t2 0 v = {vdd}*gate(v(code), 4)
bt3 t3 0 v = {vdd}*gate(v(code), 8)
bt4 t4 0 v = {vdd}*gate(v(code), 16)
vtst tst 0 0
xd vout fb tap 0 t0 t1 t2 t3 t4 tst divider
* next stage: the comparator's input gate (about 20 fF; no effect on the operating point)
cfb fb 0 20f

.control
set num_threads=1
let vg = vdd_v
* op1: code 16, tst low; op2: tst high; op3: VOUT 1.85 V
op
let ratio16 = v(fb)/1.8
alter vtst dc = $&vg
op
let trip16t = 1.2*1.8/v(fb)
alter vtst dc = 0
alter vout dc = 1.85
op
let i_ua = -1e6*i(vout)
alter vout dc = 1.8
dc vcode 0 31 0.1
let ratio16 = op1.ratio16
let trip16t = op2.trip16t
let i_ua = op3.i_ua
let tall = 1.2*1.8/v(fb)
let trip = vector(32)
let k = 0
while k lt 32
  let trip[k] = tall[10*k]
  let k = k + 1
end
let t16 = trip[16]
let lsb = (trip[31] - trip[0])/31
let lsb_pct = 100*lsb/t16
let steps = trip[1,31] - trip[0,30]
let dnl = maximum(abs(steps/lsb - 1))
let monotonic = minimum(steps) gt 0
let range_lo_pct = 100*(trip[0]/t16 - 1)
let range_hi_pct = 100*(trip[31]/t16 - 1)
let offset_pct = 100*(trip16t/t16 - 1)
let ratio_err_pct = 100*abs(ratio16*1.5 - 1)
let v0 = trip[0]
let v15 = trip[15]
let v17 = trip[17]
let v31 = trip[31]
echo "vout_trip_0 = $&v0"
echo "vout_trip_15 = $&v15"
echo "vout_trip_16 = $&t16"
echo "vout_trip_17 = $&v17"
echo "vout_trip_31 = $&v31"
echo "vout_trip_16_tst = $&trip16t"
echo "fb_ratio_16 = $&ratio16"
echo "ratio_err_pct = $&ratio_err_pct"
echo "range_lo_pct = $&range_lo_pct"
echo "range_hi_pct = $&range_hi_pct"
echo "offset_pct = $&offset_pct"
echo "lsb_pct = $&lsb_pct"
echo "dnl = $&dnl"
echo "monotonic = $&monotonic"
echo "i_ua = $&i_ua"
let ok = (ratio_err_pct le 0.1) & monotonic & (range_lo_pct le -3.5) & (range_lo_pct ge -4.5)
let ok = ok & (range_hi_pct ge 3.25) & (range_hi_pct le 4.25) & (offset_pct ge 0.3) & (offset_pct le 0.5)
let ok = ok & (i_ua le 1.03)
if ok
  echo "divider bench: PASS"
else
  echo "divider bench: FAIL"
end
quit
.endc
.end
