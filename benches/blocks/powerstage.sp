* powerstage bench: two packets (the first after a precharge, the second back-to-back), then a power-up run with
* the HS latch woken "on" and C_boot nearly empty (UVLO), then an idle run for the static current.
* Run from the project root: ngspice -b benches/blocks/powerstage.sp
.param vdd=3.3
.param mode=0
* packet timing as the sequencer gives it: precharge 150 ns; ON for K/(VIN-VOUT), K = 1.0 uV.s (667 ns at 3.3 V);
* OFF until the inductor current is back to zero (volt-second balance with ~0.1 V of resistive drops; the
* precharged packet peaks ~27 mA lower, so its OFF is shorter); 300 ns between the two packets
.param tpre=150n tgap=300n
.param ton={1e-6/(vdd-1.8)}
.param toff2={ton*(vdd-1.85)/1.95}
.param toff1={0.77*toff2}
.include build/models_tt.spice
.include build/cells/powerstage.spice

* supply: source through 1 Ohm, 10 uF storage capacitor (0.1 Ohm ESR) at the VIN pin; Vpin reads the pin current
Vsup vsup 0 {vdd}
Rsup vsup vs 1
Cst vs cst 10u
Rst cst 0 0.1
Vpin vs vin 0

* output: 10 uH with 1.57 Ohm, 4.7 uF with 20 mOhm, 1.8 kOhm load (1 mA); Vil reads I_L, Vvo the VOUT pin current
L1 sw lx 10u
RL lx lr 1.57
Vil lr vo 0
Rco vo co 20m
Co co 0 4.7u
Rload vo 0 1.8k
Vvo vo vop 0

XDUT vin 0 sw boot vop hs_on ls_on pre ar_on swh powerstage

* swh load: one 5 V inverter
Xlp swl swh vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xln swl swh 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic inputs: PWL (5 ns edges) -> 1 kOhm -> two 5 V CMOS inverters from VIN -> pin
.subckt drv in out vdd
R1 in a 1k
Xp1 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 out b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 out b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* mode 0: two packets; mode 1: power-up with the latch "on", one precharge at 1 us; mode 2: idle (no edge)
.param t1={mode==0 ? 200n : (mode==1 ? 1u : 1)}
.param t2={t1+tpre}
.param t3={t2+ton}
.param t4={t3+toff1}
.param t5={t4+tgap}
.param t6={t5+ton}
.param t7={t6+toff2}
.param tr=5n
.param hi={vdd}
.param pk={mode==0 ? 1 : 0}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} vdd_v={vdd}
Vhs hs_s 0 pwl(0 0 {t2} 0 {t2+tr} {hi*pk} {t3} {hi*pk} {t3+tr} 0 {t5} 0 {t5+tr} {hi*pk} {t6} {hi*pk} {t6+tr} 0)
Vls ls_s 0 pwl(0 0 {t3} 0 {t3+tr} {hi*pk} {t4} {hi*pk} {t4+tr} 0 {t6} 0 {t6+tr} {hi*pk} {t7} {hi*pk} {t7+tr} 0)
Vpr pr_s 0 pwl(0 0 {t1} 0 {t1+tr} {hi} {t2} {hi} {t2+tr} 0)
Var ar_s 0 pwl(0 {hi} {t1-tr} {hi} {t1} 0 {t4+tr} {hi*(1-pk)} {t4+2*tr} {hi} {t5-2*tr} {hi} {t5-tr} {hi*(1-pk)}
+ {t7+tr} {hi*(1-pk)} {t7+2*tr} {hi})
Xd1 hs_s hs_on vin drv
Xd2 ls_s ls_on vin drv
Xd3 pr_s pre vin drv
Xd4 ar_s ar_on vin drv

* start states. mode 0: after an idle, C_boot at VIN - VOUT (BOOT = VIN), latch reset.
* mode 1: VOUT 0.5 V (power-up), latch preset on (hsq = BOOT, hsqb = SW), C_boot at 0.2 V.
* mode 2: idle, C_boot charged to VIN, latch reset.
.param vo0={mode==1 ? 0.5 : 1.8}
.param vb0={mode==0 ? vdd-1.8 : (mode==1 ? 0.2 : vdd)}
.ic v(co)={vo0} v(vo)={vo0} v(sw)={vo0} v(boot)={vo0+vb0}
.ic v(xdut.hsq)={mode==1 ? vo0+vb0 : vo0} v(xdut.hsqb)={mode==1 ? vo0 : vo0+vb0}
.ic v(xdut.rx)={vo0+vb0} v(xdut.ry)={vo0}

.control
set num_threads=1
let fails = 0
* ---------------- run 1: two packets ----------------
save v(vin) v(sw) v(boot) v(vo) i(vil) i(vpin) i(vvo) v(xdut.hg) v(xdut.lsg) v(swh)
save @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[id]
* a failed .meas keeps its old value: start every measured figure at a failing one
let ipk1 = 0
let ipk2 = 0
let vin50 = 0
let vsw50 = 100
let vls50 = -100
let iend1 = 1
let iend2 = 1
let tlo1 = 0
let thon1 = 1
let thoff1 = 0
let tlon1 = 1
let thoff2 = 0
let tlon2 = 1
let vbsmax = 100
let vbmax = 100
let vswmax = 100
let vbson1 = 0
let vbson2 = 0
let qst = 1
let ein1 = 1
let eout1 = 0
let ein2 = 1
let eout2 = 0
let tr_hs = 1
let tf_hs = 1
let tr_ls = 1
let tf_ls = 1
let ringmax = 100
let ringmin = -100
let tsw1 = 0
let tsw2 = 1
let swf1 = 100
let swf2 = 100
let vmid = (vdd_v+1.8)/2
let vhalf = vdd_v/2
let tstop = t7+600n
let t7r = t7+200n
let v10 = 0.1*vdd_v
let v80 = 0.8*vdd_v
let v90 = 0.9*vdd_v
let t2a = t2+40n
let t5a = t5+40n
let t1m = t1-20n
let t5m = t5-20n
let t7p = t7+500n
tran 0.1n $&tstop 0 0.5n
let vbs = v(boot)-v(sw)
let vgh = v(xdut.hg)-v(sw)
meas tran ipk1 max i(vil) from=$&t2 to=$&t4
meas tran ipk2 max i(vil) from=$&t5 to=$&t7
* switch resistances at 50 mA: HS on the second packet's rise, LS on its fall
meas tran th50 when i(vil)=0.05 rise=2
meas tran vin50 find v(vin) at=th50
meas tran vsw50 find v(sw) at=th50
meas tran vls50 find v(sw) when i(vil)=0.05 fall=2
meas tran iend1 find i(vil) at=$&t4
meas tran iend2 find i(vil) at=$&t7
* dead times, gate to gate at the switch threshold 0.8 V (HS gate taken from SW)
meas tran tlo1 when v(xdut.lsg)=0.8 fall=1
meas tran thon1 when vgh=0.8 rise=1
meas tran thoff1 when vgh=0.8 fall=1
meas tran tlon1 when v(xdut.lsg)=0.8 rise=2
meas tran thoff2 when vgh=0.8 fall=2
meas tran tlon2 when v(xdut.lsg)=0.8 rise=3
* gate edges of the second packet: HS 10-80 % of VIN (its drive is BOOT-SW), LS 10-90 %
meas tran tr_hs trig vgh val=$&v10 rise=1 td=$&t5 targ vgh val=$&v80 rise=1 td=$&t5
meas tran tf_hs trig vgh val=$&v80 fall=1 td=$&t6 targ vgh val=$&v10 fall=1 td=$&t6
meas tran tr_ls trig v(xdut.lsg) val=$&v10 rise=1 td=$&t6 targ v(xdut.lsg) val=$&v90 rise=1 td=$&t6
meas tran tf_ls trig v(xdut.lsg) val=$&v90 fall=1 td=$&t7 targ v(xdut.lsg) val=$&v10 fall=1 td=$&t7
* anti-ring: what is left of the SW ring 200 ns after the last LS turn-off
let swr = v(sw)-v(vo)
meas tran ringmax max swr from=$&t7r to=$&tstop
meas tran ringmin min swr from=$&t7r to=$&tstop
* swh: delay from SW crossing (VIN+VOUT)/2 to swh at VIN/2 (second packet); swh must stay low outside the ON phase
meas tran tsw1 when v(sw)=$&vmid rise=1 td=$&t5
meas tran tsw2 when v(swh)=$&vhalf rise=1 td=$&t5
meas tran swf1 max v(swh) from=$&t1 to=$&t2
meas tran swf2 max v(swh) from=$&t4 to=$&t5
meas tran vbsmax max vbs
meas tran vbmax max v(boot)
meas tran vswmax max v(sw)
meas tran vbson1 min vbs from=$&t2a to=$&t3
meas tran vbson2 min vbs from=$&t5a to=$&t6
* shoot-through: current through both switches at once, min(I_HS, I_LS) where both flow towards GND
let ihs = @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[id]
let ils = @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[id]
let imin = (ihs+ils-abs(ihs-ils))/2
let ist = (imin+abs(imin))/2
meas tran qst integ ist from=$&t1 to=$&tstop
let pin = v(vin)*i(vpin)
let pout = v(vo)*(i(vil)-i(vvo))
meas tran ein1 integ pin from=$&t1m to=$&t5m
meas tran eout1 integ pout from=$&t1m to=$&t5m
meas tran ein2 integ pin from=$&t5m to=$&t7p
meas tran eout2 integ pout from=$&t5m to=$&t7p
let ipk_ma = ipk1*1000
let ipk2_ma = ipk2*1000
let ron_hs_ohm = (vin50-vsw50)/0.05
let ron_ls_ohm = -vls50/0.05
let dt_lh_ns = (thon1-tlo1)*1e9
let dt_hl1_ns = (tlon1-thoff1)*1e9
let dt_hl2_ns = (tlon2-thoff2)*1e9
let shoot_nc = qst*1e9
let eff_packet_pct = 100*eout2/ein2
let eff_packet1_pct = 100*eout1/ein1
let ioff1_ma = iend1*1000
let ioff2_ma = iend2*1000
let dtmin = dt_lh_ns
if dt_hl1_ns < dtmin
  let dtmin = dt_hl1_ns
end
if dt_hl2_ns < dtmin
  let dtmin = dt_hl2_ns
end
let dtmax = dt_lh_ns
if dt_hl1_ns > dtmax
  let dtmax = dt_hl1_ns
end
if dt_hl2_ns > dtmax
  let dtmax = dt_hl2_ns
end
let deadtime_ns = dtmin
if (dtmax-12.5) > (12.5-dtmin)
  let deadtime_ns = dtmax
end
let vboot_sw_min_on = vbson1
if vbson2 < vboot_sw_min_on
  let vboot_sw_min_on = vbson2
end
echo "ipk_ma = $&ipk_ma"
echo "ipk2_ma = $&ipk2_ma"
echo "ioff1_ma = $&ioff1_ma"
echo "ioff2_ma = $&ioff2_ma"
echo "ron_hs_ohm = $&ron_hs_ohm"
echo "ron_ls_ohm = $&ron_ls_ohm"
echo "dt_lh_ns = $&dt_lh_ns"
echo "dt_hl1_ns = $&dt_hl1_ns"
echo "dt_hl2_ns = $&dt_hl2_ns"
echo "deadtime_ns = $&deadtime_ns"
echo "vboot_sw_max = $&vbsmax"
echo "vboot_max = $&vbmax"
echo "vsw_max = $&vswmax"
echo "vboot_sw_min_on = $&vboot_sw_min_on"
echo "shoot_nc = $&shoot_nc"
let hs_rise_ns = tr_hs*1e9
let hs_fall_ns = tf_hs*1e9
let ls_rise_ns = tr_ls*1e9
let ls_fall_ns = tf_ls*1e9
let ring_mv = 1000*ringmax
if -ringmin > ringmax
  let ring_mv = -1000*ringmin
end
echo "hs_rise_ns = $&hs_rise_ns"
echo "hs_fall_ns = $&hs_fall_ns"
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ring_200ns_mv = $&ring_mv"
let swh_delay_ns = (tsw2-tsw1)*1e9
let swh_false_v = swf1
if swf2 > swf1
  let swh_false_v = swf2
end
echo "swh_delay_ns = $&swh_delay_ns"
echo "swh_false_v = $&swh_false_v"
echo "eff_packet_pct = $&eff_packet_pct"
echo "eff_packet1_pct = $&eff_packet1_pct"
if ron_hs_ohm > 1
  let fails = fails + 1
end
if ron_ls_ohm > 1
  let fails = fails + 1
end
if dtmin < 5
  let fails = fails + 1
end
if dtmax > 20
  let fails = fails + 1
end
if vbsmax > 5.5
  let fails = fails + 1
end
if vbmax > 10.5
  let fails = fails + 1
end
if vswmax > 10.5
  let fails = fails + 1
end
* ---------------- run 2: power-up with the latch "on" and C_boot nearly empty ----------------
alterparam mode=1
reset
save v(sw) v(vo) v(xdut.hg) i(vpin)
let vgh_max = 100
let vo_max = 100
let vo_0 = 0
let ipin_max = 1
tran 0.1n 2u 0 0.5n
let vgh = v(xdut.hg)-v(sw)
meas tran vgh_max max vgh
meas tran vo_max max v(vo)
meas tran vo_0 find v(vo) at=10n
meas tran ipin_max max i(vpin) from=$&t1 to=2u
let vo_rise_mv = (vo_max-vo_0)*1000
let ivin_pre_ma = ipin_max*1000
let uvlo_ok = 0
if vgh_max < 0.5
  if vo_rise_mv < 10
    if ivin_pre_ma < 50
      let uvlo_ok = 1
    end
  end
end
echo "uvlo_hs_vgs_max = $&vgh_max"
echo "uvlo_vout_rise_mv = $&vo_rise_mv"
echo "uvlo_ivin_pre_max_ma = $&ivin_pre_ma"
echo "uvlo_ok = $&uvlo_ok"
if uvlo_ok < 1
  let fails = fails + 1
end
* ---------------- run 3: idle (ar_on high, all else low, SW = VOUT, C_boot charged) ----------------
alterparam mode=2
reset
let iav = 1
let vb1 = 0
let vb2 = 100
save i(vpin) v(sw) v(vo) v(boot)
tran 1n 20u 0 50n
meas tran iav avg i(vpin) from=15u to=20u
let vbs = v(boot)-v(sw)
meas tran vb1 find vbs at=5u
meas tran vb2 find vbs at=20u
let iidle_na = iav*1e9
let boot_droop_mv_ms = (vb1-vb2)*1000/15e-3
echo "iidle_na = $&iidle_na"
echo "boot_droop_mv_ms = $&boot_droop_mv_ms"
if iidle_na > 20
  let fails = fails + 1
end
if fails > 0
  echo "powerstage bench: FAIL"
else
  echo "powerstage bench: PASS"
end
quit
.endc
.end
