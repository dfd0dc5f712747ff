sequencer leaf bench: the packet sequence from stimuli (tt)
* Stimuli stand in for the comparator (cmp), the one-shot (ton) and the ZCD (zc): each a VIN-level pulse
* through 1 kOhm with 5 ns edges. The real bias leaf supplies nb, pb and ready.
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
* ton: a stand-in one-shot: rises 667 ns after hs_on rises, falls when hs_on falls (built of a delayed copy)
rhs hs_on hsrc 962k
chs hsrc 0 1p
bhd hsrc 0 i = v(hs_on) < {vdd}/2 ? v(hsrc)/100 : 0
bton tons 0 v = (v(hs_on) > {vdd}/2 && v(hsrc) > {vdd}/2) ? {vdd} : 0
rton tons ton 1k
* zc: a stand-in ZCD: rises 550 ns after zcd_en rises
rzd zcd_en zcrc 794k
czd zcrc 0 1p
bzd zcrc 0 i = v(zcd_en) < {vdd}/2 ? v(zcrc)/100 : 0
bzc zcs 0 v = (v(zcd_en) > {vdd}/2 && v(zcrc) > {vdd}/2) ? {vdd} : 0
rzc zcs zc 1k
* swh: a stand-in SW-high sense that follows hs_on, but for the second packet (41.4-42.5 us), whose HS never
* conducts: the packet after it must precharge
bswh swhs 0 v = (v(hs_on) > {vdd}/2 && (time < 41.4u || time > 42.5u)) ? {vdd} : 0
rswh swhs swh 1k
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
.control
set num_threads=1
save VIN nb pb ready cmp ton zc swh hs_on ls_on pre ar_on os_en zcd_en t4 t0 tst CMP xs.stale xs.pk xs.armed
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
