* comparator: trips, hysteresis, 10 mV-overdrive delays and supply current at VIN {vdd}
* Biased by the bias leaf (its nb), which is not counted in iq_ua. vref: 1.2 V through 10 kOhm; fb: through
* 10 kOhm, 5 ns edges; cmp loaded by a 5 V inverter. Limits from the Celhys architecture, Blocks (comparator).
.param vdd=3.3
.param vlo=1.19
.param vhi=1.21
.include build/models_tt.spice
.include build/cells/bias.spice
.include build/cells/comparator.spice
.csparam vdd_v={vdd}

* VIN 0 -> {vdd} in 10 us, then the bias settles for 50 us before anything is measured
vsup vin 0 pwl(0 0 10u {vdd})
xb vin 0 nb pb ready bias
* the comparator's own supply, through an ammeter
vam vin vinc 0
xc vinc 0 fb vref nb cmp comparator

vvr vr0 0 1.2
rvr vr0 vref 10k
* fb: run 1 (sweep) 1.19 -> 1.21 -> 1.19 V over 60-460 us; run 2 (steps) vlo -> vhi at 100 us, back at 200 us
vfb fb0 0 pwl(0 {vlo} 60u {vlo} 260u {vhi} 460u {vlo})
rfb fb0 fb 10k

xlp cmpb cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln cmpb cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
let vg = vdd_v
let half = vdd_v/2
save v(fb) v(cmp) i(vam)
* run 1: slow triangle for the trips
tran 0.2u 460u 0 0.2u
meas tran tr_rise when v(cmp)=$&half fall=1 td=60u
meas tran tr_fall when v(cmp)=$&half rise=1 td=260u
meas tran vrise find v(fb) at=tr_rise
meas tran vfall find v(fb) at=tr_fall
meas tran iq avg i(vam) from=40u to=58u
let lo = vfall - 0.01
let hi = vrise + 0.01
* the figures of run 1, kept as ngspice variables across the second run
let tmp = 1000*(vrise - 1.2)
set trip_rise_mv = $&tmp
let tmp = 1000*(vfall - 1.2)
set trip_fall_mv = $&tmp
let tmp = 1000*(vrise - vfall)
set hyst_mv = $&tmp
let tmp = 1e6*iq
set iq_ua = $&tmp
* run 2: steps between the trips +/- 10 mV, 5 ns edges
alter @vfb[pwl] = [ 0 $&lo 100u $&lo 100.005u $&hi 200u $&hi 200.005u $&lo 300u $&lo ]
* steps of 2 ns at most: the delay is read from a 5 ns edge
tran 2n 300u 0 2n
meas tran td_f when v(cmp)=$&half fall=1 td=99u
meas tran td_r when v(cmp)=$&half rise=1 td=199u
let delay_fall_ns = 1e9*(td_f - 100.0025u)
let delay_rise_ns = 1e9*(td_r - 200.0025u)
echo "trip_rise_mv = $trip_rise_mv"
echo "trip_fall_mv = $trip_fall_mv"
echo "hyst_mv = $hyst_mv"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "iq_ua = $iq_ua"
let hyst_mv = $hyst_mv
let iq_ua = $iq_ua
let ok = (hyst_mv ge 3) & (hyst_mv le 6) & (delay_fall_ns le 200) & (delay_rise_ns le 200) & (iq_ua le 1.0)
if ok
  echo "comparator bench: PASS"
else
  echo "comparator bench: FAIL"
end
quit
.endc
.end
