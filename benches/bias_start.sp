* bias_start: the bias leaf alone while VIN ramps 0 -> {vdd} in {tramp}
* Figures: iref_na (a unit NMOS mirror W=1 L=4 on nb, drain held at 1 V, read at tramp + 50 us),
* vin_ready_v (VIN when ready rises through VIN/2), ivin_na (the leaf's supply current, mean of the
* last 10 us before tramp + 50 us, probe mirror excluded). Limits from the Celhys architecture, Blocks (bias).
.param vdd=3.3
.param tramp=1e-5
.include build/models_tt.spice
.include build/cells/bias.spice
.csparam tmeas={tramp+50e-6}
.csparam tavg0={tramp+40e-6}
.csparam vdd_v={vdd}
.csparam tstp={tramp/200}

* supply: 0 -> vdd ramp through 10 Ohm
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vin 10
xb vin 0 nb pb ready bias

* probe: unit NMOS mirror held at 1 V; its drain current is I_ref
vprobe pd 0 1
xprobe pd nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* next stage on ready: a 5 V inverter
xlp rdb ready vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln rdb ready 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vin) v(ready) i(vprobe) i(vsup)
tran $&tstp $&tmeas 0 $&tstp
let trdy = -1
let vrdy = -1
let iref = 0
let ivin = 1
let dr = v(ready) - 0.5*v(vin) - 0.1
meas tran trdy when dr=0 rise=1
meas tran vrdy find v(vin) at=trdy
meas tran iref find i(vprobe) at=$&tmeas
meas tran ivin avg i(vsup) from=$&tavg0 to=$&tmeas
let iref_na = -1e9*iref
let ivin_na = -1e9*ivin
let vin_ready_v = vrdy
let rdy_end = v(ready)[length(v(ready))-1]
echo "iref_na = $&iref_na"
echo "vin_ready_v = $&vin_ready_v"
echo "ivin_na = $&ivin_na"
echo "ready_end_v = $&rdy_end"
let vdd_v = $&vdd_v
let ok = (iref_na >= 20) & (vin_ready_v >= 1.8) & (vin_ready_v <= 2.3) & (ivin_na <= 350) & (rdy_end gt 0.9*vdd_v)
if ok
  echo "bias bench: PASS"
else
  echo "bias bench: FAIL"
end
quit
.endc
.end
