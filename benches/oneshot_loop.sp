oneshot: loop gain of the replica loop (Tian's double injection at the gate of M7)
.include build/models_tt.spice
.include build/cells/oneshot_open.spice
.param vdd=3.3
.csparam vdd={vdd}

vvin VIN 0 {vdd}
vvout VOUT 0 1.8
vref vrefs 0 1.2
rref vrefs VREF 10k
ven en 0 {vdd}
vgo go 0 {vdd}
xos VIN VOUT 0 VREF en go ton g gb oneshot_open
xln tonb ton 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp tonb ton VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the loop is cut between g (M5, M6 and R2) and gb (the gate of M7): vi in series, ii into the driver side
vi gb g dc 0 ac 0
ii 0 g dc 0 ac 0

.control
set num_threads=1
* the ramp runs to its clamp with go high; the replica loop's point does not depend on it
op
let ir1_ua = 1e6*(v(xos.rt) - v(xos.x))/1e5
let vx_mv = 1000*(v(xos.x) - 1.8)
echo "vx_minus_vout_mv = $&vx_mv"
alter vi ac = 1
alter ii ac = 0
ac dec 20 1k 10g
let tv = -v(g)/v(gb)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1k 10g
let iab = -i(vi)
let ti = (1 - iab)/iab
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0_db find tdb at=1e3
meas ac tmax_db max tdb
meas ac ph0_deg find tph at=1e3
let margin_db = -tmax_db
echo "loop_t0_db = $&t0_db"
echo "loop_t0_phase_deg = $&ph0_deg"
echo "loop_tmax_db = $&tmax_db"
echo "loop_margin_db = $&margin_db"
.endc
.end
