sequencer leaf bench: the packet sequence from stimuli (tt)
.include build/models_tt.spice
.include build/cells/bias.spice
.include build/cells/sequencer.spice
.param vdd=3.3
.csparam vdd_v={vdd}
vin VIN 0 pwl(0 0 10u {vdd})
vout VOUT 0 1.8
xb VIN 0 nb pb ready bias
* cmp high from 40 us to 46 us (back-to-back packets), low, high again at 50 us (after an idle)
vcmp cmps 0 pwl(0 0 40u 0 40.005u {vdd} 46u {vdd} 46.005u 0 50u 0 50.005u {vdd} 52u {vdd} 52.005u 0)
rcmp cmps cmp 1k
* smooth threshold at VIN/2, so the solver never meets a step in a stand-in
.func hi(x) {0.5*(1 + tanh((x - vdd/2)/0.05))}

* swh: SW-high sense, follows hs_on
* The second hs_on pulse is counted and its HS never conducts (swh stays low), so the packet after it must
* precharge. A fixed time window missed that packet at the fast corners.
bsn1 seen1 0 i = hi(v(hs_on))*(v(seen1) - {vdd})/100
csn1 seen1 0 1p
rsn1 seen1 0 1g
bend1 end1 0 i = hi(v(seen1))*(1 - hi(v(hs_on)))*(v(end1) - {vdd})/100
cend1 end1 0 1p
rend1 end1 0 1g
bsn2 seen2 0 i = hi(v(end1))*hi(v(hs_on))*(v(seen2) - {vdd})/100
csn2 seen2 0 1p
rsn2 seen2 0 1g
bend2 end2 0 i = hi(v(seen2))*(1 - hi(v(hs_on)))*(v(end2) - {vdd})/100
cend2 end2 0 1p
rend2 end2 0 1g
bswh swhs 0 v = {vdd}*hi(v(hs_on))*(1 - hi(v(end1))*(1 - hi(v(end2))))
rswh swhs swh 1k
cswh swh 0 1p

* ton: one-shot stand-in, en = os_en and go = swh as at the top level
* The ramp trips about 0.6 us after swh rises, the clamp 2 us after os_en rises (the real clamp takes 3.5 us,
* too long for three packets while cmp is high). Either sets the trip latch, which holds ton until os_en falls
* as the one-shot holds its trip through the blanking. The OFF latch needs that held set: with ton falling
* together with hs_on it flipped and fell back within one step at ff_rc_high.
rrmp swh ramp 962k
crmp ramp 0 1p
brmp ramp 0 i = (1 - hi(v(swh)))*v(ramp)/100
rclamp os_en clamp 2.886meg
cclamp clamp 0 1p
bclamp clamp 0 i = (1 - hi(v(os_en)))*v(clamp)/100
btrip trip 0 i = (1 - hi(v(os_en)))*v(trip)/100
+ + hi(v(os_en))*(1 - (1 - hi(v(ramp)))*(1 - hi(v(clamp)))*(1 - hi(v(trip))))*(v(trip) - {vdd})/100
ctrip trip 0 1p
rtrip trip 0 1g
bton tons 0 v = {vdd}*hi(v(os_en))*hi(v(trip))
rton tons ton 1k
cton ton 0 1p

* zc: ZCD stand-in, rises about 0.5 us after zcd_en rises
rzd zcd_en zcrc 794k
czd zcrc 0 1p
bzd zcrc 0 i = (1 - hi(v(zcd_en)))*v(zcrc)/100
bzc zcs 0 v = {vdd}*hi(v(zcd_en))*hi(v(zcrc))
rzc zcs zc 1k
czc zc 0 1p

vtest TEST 0 0
vt0 TRIM0 0 0
vt1 TRIM1 0 0
vt2 TRIM2 0 0
vt3 TRIM3 0 0
vt4 TRIM4 0 1.8
* VOUT detector's inputs: the divider's tap above VREF (VOUT up)
vtap tap 0 1.35
vrefs vrefs 0 1.2
rref vrefs vref 10k
xs VIN 0 VOUT nb pb ready cmp ton zc swh tap vref TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 hs_on ls_on pre ar_on os_en zcd_en
+ t0 t1 t2 t3 t4 tst CMP sequencer
* Gear integration, as in the closed-loop decks: with the trapezoidal rule the latch nodes ring from point to point
.option method=gear
* Between back-to-back packets os_en is low for only about 2.4 ns (tt), and the one-shot stand-in must see it.
* At the default tolerances the solver steps over that pulse and flips idle latches inside one step.
.option trtol=1 chgtol=1e-16 reltol=1e-4
.control
set num_threads=1
save VIN nb pb ready cmp ton zc swh trip clamp end1 end2 hs_on ls_on pre ar_on os_en zcd_en t4 t0 tst CMP xs.stale xs.pk xs.armed
tran 2n 56u 0 5n
meas tran rdymax max v(ready)
meas tran nbmax max v(nb)
meas tran vinmax max v(VIN)
meas tran nbend find v(nb) at=55u
meas tran pbend find v(pb) at=55u
meas tran rdyend find v(ready) at=55u
* count the precharges and packets
meas tran npre_bb when v(pre)=1.65 rise=1 from=40u to=46.5u
meas tran t_ready when v(ready)=1.65 rise=1
let thr = 1.65
meas tran t_hs1 when v(hs_on)=thr rise=1
meas tran t_hs2 when v(hs_on)=thr rise=2
meas tran t_hs3 when v(hs_on)=thr rise=3
meas tran t_hs4 when v(hs_on)=thr rise=4
meas tran t_pre1 when v(pre)=thr rise=1
meas tran t_pre1f when v(pre)=thr fall=1
meas tran t_pre2 when v(pre)=thr rise=2
meas tran t_pre3 when v(pre)=thr rise=3
meas tran t_ls1 when v(ls_on)=thr rise=1
meas tran t_ls1f when v(ls_on)=thr fall=1
meas tran t_armed when v(xs.armed)=thr rise=1
meas tran t4max max v(t4)
* the sequence: a precharge opens the first packet (pre before hs_on); ON, then OFF (ls_on) once ton rises;
* back-to-back packets while cmp stays high (40-46 us), precharged only after the packet whose HS never
* conducted; a precharge again after the idle, before the first packet after 50 us; `armed` no earlier than
* `ready`; code 16 reaches t4 once armed.
meas tran t_hs_idle when v(hs_on)=thr rise=1 from=50u
let ok1 = (t_pre1 lt t_hs1) & (t_pre1f le t_hs1 + 5n) & (t_ls1 gt t_hs1) & (t_hs2 lt 46u)
let ok2 = (t_pre2 gt t_hs2) & (t_pre2 lt t_hs3) & (t_pre3 gt 46.5u) & (t_pre3 lt t_hs_idle) & (t_armed gt t_ready - 10n) & (t4max gt 0.9*vdd_v)
let ok = ok1 & ok2
let t_pre1_us = 1e6*t_pre1
let t_hs1_us = 1e6*t_hs1
let t_ls1_us = 1e6*t_ls1
let t_hs2_us = 1e6*t_hs2
let t_pre2_us = 1e6*t_pre2
let t_pre3_us = 1e6*t_pre3
let t_hs_idle_us = 1e6*t_hs_idle
echo "t_pre1_us = $&t_pre1_us"
echo "t_hs1_us = $&t_hs1_us"
echo "t_ls1_us = $&t_ls1_us"
echo "t_hs2_us = $&t_hs2_us"
let t_hs3_us = 1e6*t_hs3
let t_hs4_us = 1e6*t_hs4
echo "t_hs3_us = $&t_hs3_us"
echo "t_hs4_us = $&t_hs4_us"
echo "t_pre2_us = $&t_pre2_us"
echo "t_pre3_us = $&t_pre3_us"
echo "t_hs_idle_us = $&t_hs_idle_us"
if ok
  echo "sequencer bench: PASS"
else
  echo "sequencer bench: FAIL"
end
.endc
.end
