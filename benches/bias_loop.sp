bias: loop gain of the beta multiplier (Tian's double injection at the gate of MN2)
.include build/models_tt.spice
.include build/cells/bias_open.spice
.param vdd=3.3
.csparam vdd={vdd}

vvin VIN 0 {vdd}
xb VIN 0 nb pb ready nbb bias_open
* loads of nb and pb in the macro: the tails and mirrors of the comparator, detector, delay lines and receivers,
* and the wire (estimates)
cnb nb 0 200f
cpb pb 0 100f

* the loop is cut between nb (MN1, MP1) and nbb (the gate of MN2): vi in series, ii into the driver side
vi nbb nb dc 0 ac 0
ii 0 nb dc 0 ac 0

.control
set num_threads=1
op
let iref_na = 1e9*abs(i(vvin))
echo "bias_supply_na = $&iref_na"
alter vi ac = 1
alter ii ac = 0
ac dec 20 1 10g
let tv = -v(nb)/v(nbb)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 10g
let iab = -i(vi)
let ti = (1 - iab)/iab
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0_db find tdb at=1
meas ac tmax_db max tdb
meas ac ph0_deg find tph at=1
let margin_db = -tmax_db
echo "loop_t0_db = $&t0_db"
echo "loop_t0_phase_deg = $&ph0_deg"
echo "loop_tmax_db = $&tmax_db"
echo "loop_margin_db = $&margin_db"
.endc
.end
