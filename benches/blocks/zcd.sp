* zcd leaf bench: zero-current comparator on SW = -I_L * Ron_LS during the OFF phase
* Three copies of the block run side by side in one transient:
*   xa: realistic OFF phase: SW at VIN (ON), dead time at -0.7 V, en, LS turn-on ring, then a ramp at
*       the physical slope 0.09 mV/ns (I_L falling 0.18 mA/ns in 0.5 Ohm) from -50 mV through 0 to +100 mV
*   xb: slow ramp (0.0015 mV/ns) for the static SW threshold
*   xc: SW held at +30 mV: zc rises when the blanking ends
.param vdd=3.3
.include build/models_tt.spice
.include build/cells/zcd.spice
.temp 27
.option method=gear reltol=1e-4

vvin  VIN 0 dc {vdd}
ven   enc 0 pwl(0 0 100n 0 105n 1 2000n 1 2005n 0)
ben   ens 0 v = v(VIN)*v(enc)
ren   ens en 1k
* enable for the slow-ramp copy stays high to the end
venb  encb 0 pwl(0 0 100n 0 105n 1)
benb  ensb 0 v = v(VIN)*v(encb)
renb  ensb enb 1k

vswa  swa_s 0 pwl(0 {vdd} 80n {vdd} 90n -0.7 110n -0.7 112n 0.25 114n -0.35 116n 0.2 118n -0.28 120n 0.12
+ 122n -0.2 124n 0.06 126n -0.13 128n 0.0 130n -0.05 1797n 0.1 2100n 0.1 2120n 1.8)
rswa  swa_s swa 1
vswb  swb_s 0 pwl(0 -0.02 200n -0.02 20.2u 0.01)
rswb  swb_s swb 1
vswc  swc_s 0 dc 0.03
rswc  swc_s swc 1

xa    vina swa 0 en  zca zcd
xb    VIN swb 0 enb zcb zcd
xc    VIN swc 0 enb zcc zcd
* loads: one 5 V inverter each
xla1 zab zca 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla2 zab zca VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb1 zbb zcb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb2 zbb zcb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc1 zcb2 zcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc2 zcb2 zcc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* supply current of the realistic copy
vma   VIN vina 0

.control
set num_threads=1
save v(VIN) v(en) v(enb) v(swa) v(swb) v(zca) v(zcb) v(zcc) i(vma) i(vswa)
tran 0.2n 20.4u
let half = v(VIN)[0]/2
let fail = 0
* figures start at failing values: a measure that fails leaves them there
let vth_mv = 999
let delay_ns = 999
let vsw_at_zc_mv = 999
let i_equiv_ma = 999
let blank_ns = 999
let zmax = 999
let ien_ua = 999
let idle_na = 999
* static threshold (slow ramp)
meas tran tzb when v(zcb)=$&half rise=1
meas tran vthb find v(swb) when v(zcb)=$&half rise=1
let vth_mv = vthb*1000
* delay at the physical slope: from SW crossing the static threshold to zc
meas tran tza when v(zca)=$&half rise=1
meas tran tsw when v(swa)=$&vthb rise=1 from=140n
meas tran vzc find v(swa) when v(zca)=$&half rise=1
let delay_ns = (tza - tsw)*1e9
let vsw_at_zc_mv = vzc*1000
let i_equiv_ma = vth_mv/0.5 + 0.18*(delay_ns + 20)
* blanking: SW held above threshold
meas tran ten when v(enb)=$&half rise=1
meas tran tzc when v(zcc)=$&half rise=1
let blank_ns = (tzc - ten)*1e9
* false zc: any zc high in the realistic copy before SW reaches -20 mV
meas tran tm20 when v(swa)=-0.02 rise=1 from=140n
meas tran zmax max v(zca) from=0 to=$&tm20
let false_zc = 0
if zmax > half/2
  let false_zc = 1
end
* currents of the realistic copy
meas tran ivin avg i(vma) from=110n to=2000n
meas tran jvin avg i(vma) from=3u to=4u
meas tran jsw avg i(vswa) from=3u to=4u
let ien_ua = ivin*1e6
let idle_na = (abs(jvin) + abs(jsw))*1e9
echo "vth_mv = $&vth_mv"
echo "delay_ns = $&delay_ns"
echo "vsw_at_zc_mv = $&vsw_at_zc_mv"
echo "i_equiv_ma = $&i_equiv_ma"
echo "blank_ns = $&blank_ns"
echo "false_zc = $&false_zc"
echo "ien_ua = $&ien_ua"
echo "idle_na = $&idle_na"
if abs(i_equiv_ma) > 10
  let fail = 1
end
if blank_ns < 50
  let fail = 1
end
if blank_ns > 100
  let fail = 1
end
if false_zc > 0
  let fail = 1
end
if ien_ua > 20
  let fail = 1
end
if idle_na > 1
  let fail = 1
end
if fail = 0
  echo "zcd bench: PASS"
else
  echo "zcd bench: FAIL"
end
quit
.endc
.end
