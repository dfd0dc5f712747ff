Celhys quiescent: VIN {vdd}, VOUT held at 1.85 V, code 16, TEST low, armed; idle current from a settled transient
* The Celhys architecture, Budgets (Quiescent): the current from VIN plus the current drawn from the held VOUT
* rail (the VOUT pin, and the SW pin through the inductor), divider included. VOUT at 1.85 V is above the
* falling trip (1.80 V at code 16), so no packet fires and only the bias, the comparator, the divider and the
* receivers draw. A failed operating point silently becomes a transient one and can leave a latch between its
* states, so the run starts from the `.ic` of every latch in its idle state (armed set, no packet, HS latch
* reset, refresh latch holding), lets the circuit settle for 100 us and averages over the next 100 us.
* Fixture as in the regulate bench: VIN from the source through 1 Ohm into 10 uF (0.1 Ohm ESR); 10 uH with
* 1.57 Ohm from SW to VOUT; VREF 1.200 V through 10 kOhm; TRIM pins from 1.8 V logic through 1 kOhm; TEST low.
* Figures: iq_ua (the row), ivin_ua, ivout_ua (into the VOUT pin), isw_ua (into the SW pin), itrim_ua (drawn
* from the 1.8 V logic by the TRIM pins' pull-downs; not part of iq_ua), iq_drift_na (the mean over the
* second half of the window minus that over the first: the run has settled when it is small), packets (HS
* turn-ons in the whole run, must be 0), vsw_v (SW at the window's end).
.include build/models_tt.spice
.include build/cells/bias.spice
.include build/cells/comparator.spice
.include build/cells/divider.spice
.include build/cells/oneshot.spice
.include build/cells/zcd.spice
.include build/cells/powerstage.spice
.include build/cells/sequencer.spice
.include spice/celhys.spice
.param vdd=3.3
.param code=16
.param vhold=1.85
.csparam vdd={vdd}
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16) - 2*floor(code/32)'
vsrc src 0 {vdd}
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
* i(vmeas) is positive into the VIN pin
vmeas vin_b VIN 0
vref vref_s 0 1.2
rref vref_s VREF 10k
vt0 t0s 0 {1.8*b0}
vt1 t1s 0 {1.8*b1}
vt2 t2s 0 {1.8*b2}
vt3 t3s 0 {1.8*b3}
vt4 t4s 0 {1.8*b4}
rt0 t0s TRIM0 1k
rt1 t1s TRIM1 1k
rt2 t2s TRIM2 1k
rt3 t3s TRIM3 1k
rt4 t4s TRIM4 1k
rtest TEST 0 1k
xdut VIN 0 SW VOUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST CMP celhys
* the held rail: i(vmo) is positive into the VOUT pin; i(vms) flows from the SW pin's inductor into the rail
vhold vh 0 {vhold}
vmo vh VOUT 0
lind SW lx 10u
rind lx sw_r 1.57
vms sw_r vh 0
.ic v(VOUT)={vhold} v(xdut.boot)={vdd+vhold} v(SW)={vhold} v(sw_r)={vhold} v(lx)={vhold}
+ v(xdut.xps.rx)={vdd+vhold} v(xdut.xps.ry)={vhold} v(xdut.xps.hsq)={vhold} v(xdut.xps.hsqb)={vdd+vhold}
+ v(xdut.xseq.armed)={vdd} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vdd} v(xdut.xseq.stale)={vdd} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vdd} v(vin_b)={vdd} v(cst_n)=0
* FB at its code-16 share of VOUT (as in the regulate bench)
+ v(xdut.fb)={vhold*2/3}
* gmin stepping first, from the settled state's .ic
.option noopiter
.option method=gear
* the bias as after power-up: its start-up capacitor empty, so that the operating point cannot settle in the
* zero-current state of the beta multiplier, which a deck with no VIN ramp otherwise may
.ic v(xdut.xbias.su)=0
.control
set num_threads=1
save i(vmeas) i(vmo) i(vms) i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) xdut.hs_on SW
tran 50n 200u 0 200n
meas tran ivin avg i(vmeas) from=100u to=200u
meas tran ivo avg i(vmo) from=100u to=200u
meas tran ivs avg i(vms) from=100u to=200u
* the pins' pull-downs draw from the logic sources: a source's i() is negative when it delivers current
let it = -(i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4))
meas tran itr avg it from=100u to=200u
let iq = i(vmeas) + i(vmo) - i(vms)
meas tran iqa avg iq from=100u to=150u
meas tran iqb avg iq from=150u to=200u
meas tran vsw find v(SW) at=200u
let ivin_ua = 1e6*ivin
let ivout_ua = 1e6*ivo
let isw_ua = -1e6*ivs
let iq_ua = ivin_ua + ivout_ua + isw_ua
let itrim_ua = 1e6*itr
let iq_drift_na = 1e3*(iqb - iqa)*1e6
let vthr = vdd/2
let hi = v(xdut.hs_on) gt vthr
let n = length(hi)
let eh = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let packets = mean(eh)*(n-1) + hi[0]
echo "iq_ua = $&iq_ua"
echo "ivin_ua = $&ivin_ua"
echo "ivout_ua = $&ivout_ua"
echo "isw_ua = $&isw_ua"
echo "itrim_ua = $&itrim_ua"
echo "iq_drift_na = $&iq_drift_na"
echo "packets = $&packets"
echo "vsw_v = $&vsw"
.endc
.end
