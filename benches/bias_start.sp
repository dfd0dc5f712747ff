* bias_start: the bias leaf alone while VIN ramps 0 -> {vdd} in {tramp}
.param vdd=3.3
.param tramp=1e-5
.include build/models_tt.spice
.include build/cells/bias.spice
.csparam tmeas={tramp+50e-6}
.csparam tavg0={tramp+40e-6}
.csparam tstp={tramp/200}

* supply ramp through 10 Ohm
vsup vsrc 0 pwl(0 0 {tramp} {vdd})
rsup vsrc vin 10
xb vin 0 nb pb ready bias

* probe: unit NMOS mirror on nb, drain held at 1 V
vprobe pd 0 1
xprobe pd nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load on ready: a 5 V inverter
xlp rdb ready vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln rdb ready 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vin) v(ready) i(vprobe) i(vsup)
tran $&tstp $&tmeas 0 $&tstp

meas tran iref find i(vprobe) at=$&tmeas
meas tran ivin avg i(vsup) from=$&tavg0 to=$&tmeas
let iref_na = -1e9*iref
let ivin_na = -1e9*ivin
echo "iref_na = $&iref_na"
echo "ivin_na = $&ivin_na"

* ready rising: through VIN/2 + 0.1 V
* With no rising edge there is no current at ready to report, so nothing is printed under its name.
let trdy = -1
let above = v(ready) - 0.5*v(vin) - 0.1
meas tran trdy when above=0 rise=1
if trdy > 0
  meas tran vrdy find v(vin) at=trdy
  meas tran irdy find i(vprobe) at=trdy
  let iref_at_ready_na = -1e9*irdy
  echo "iref_at_ready_na = $&iref_at_ready_na"
  echo "vin_ready_v = $&vrdy"
else
  echo "ready did not rise within the run"
end
quit
.endc
.end
