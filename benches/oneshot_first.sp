oneshot: on-time of the first packet after a long idle against a settled one
.include build/models_tt.spice
.include build/cells/oneshot.spice
.param vdd=3.3
.csparam vdd={vdd}
.option method=gear reltol=1e-4

vvin VIN 0 {vdd}
vvout vos 0 1.8
rvout vos VOUT 10
vref vrefs 0 1.2
rref vrefs VREF 10k

* packets of 3.5 us (go 20 ns after en, 2.8 us long, longer than the longest on-time, 2.1 us at ss_cold); the operating
* point with en low stands for an idle of any length, and a second idle of 300 us comes before the fourth packet
.param e1=0.1u g1=0.12u
.param e2=4.1u g2=4.12u
.param e3=8.1u g3=8.12u
.param e4=311.1u g4=311.12u
.param ten=3.5u tgo=2.8u tr=5n
ven ens 0 pwl(0 0 {e1} 0 {e1+tr} {vdd} {e1+ten} {vdd} {e1+ten+tr} 0
+ {e2} 0 {e2+tr} {vdd} {e2+ten} {vdd} {e2+ten+tr} 0
+ {e3} 0 {e3+tr} {vdd} {e3+ten} {vdd} {e3+ten+tr} 0
+ {e4} 0 {e4+tr} {vdd} {e4+ten} {vdd} {e4+ten+tr} 0)
vgo gos 0 pwl(0 0 {g1} 0 {g1+tr} {vdd} {g1+tgo} {vdd} {g1+tgo+tr} 0
+ {g2} 0 {g2+tr} {vdd} {g2+tgo} {vdd} {g2+tgo+tr} 0
+ {g3} 0 {g3+tr} {vdd} {g3+tgo} {vdd} {g3+tgo+tr} 0
+ {g4} 0 {g4+tr} {vdd} {g4+tgo} {vdd} {g4+tgo+tr} 0)
* the sequencer's gates drive en and go: 1 kOhm stands for their output resistance
ren ens en 1k
rgo gos go 1k
xos VIN VOUT 0 VREF en go ton oneshot

* next stage: one 5 V gate input
xln tonb ton 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp tonb ton VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save go ton
tran 1n 315u
let half = vdd/2
meas tran tg1 when v(go)=half rise=1
meas tran tt1 when v(ton)=half rise=1
meas tran tg2 when v(go)=half rise=2
meas tran tt2 when v(ton)=half rise=2
meas tran tg3 when v(go)=half rise=3
meas tran tt3 when v(ton)=half rise=3
meas tran tg4 when v(go)=half rise=4
meas tran tt4 when v(ton)=half rise=4
let ton_first_ns = 1e9*(tt1 - tg1)
let ton_second_ns = 1e9*(tt2 - tg2)
let ton_settled_ns = 1e9*(tt3 - tg3)
let ton_after_idle_ns = 1e9*(tt4 - tg4)
let err_first = 100*abs(ton_first_ns - ton_settled_ns)/ton_settled_ns
let err_idle = 100*abs(ton_after_idle_ns - ton_settled_ns)/ton_settled_ns
let first_err_pct = max(err_first, err_idle)
let k_uvs = ton_settled_ns*1e-3*(vdd - 1.8)
echo "ton_first_ns = $&ton_first_ns"
echo "ton_second_ns = $&ton_second_ns"
echo "ton_settled_ns = $&ton_settled_ns"
echo "ton_after_idle_ns = $&ton_after_idle_ns"
echo "k_uvs = $&k_uvs"
echo "first_err_pct = $&first_err_pct"
.endc
.end
