* oneshot leaf bench: go to ton against K/(VIN - VOUT), K = 1.1 uV.s at the pins
* The pins' K is 10% above L x Ipk = 1.0 uV.s: the inductor's and switches' IR drop takes it back in the converter.
.param vdd=3.3
.include build/models_tt.spice
.include build/cells/oneshot.spice
.temp 27
.option method=gear reltol=1e-4

vvin  VIN 0 dc {vdd}
vvos  vos 0 dc 1.8
rvos  vos VOUT 10
* en/go: VIN-level CMOS-like drive, 5 ns edges, through 1 kOhm
* one enable for each packet, as the sequencer gives: the trip holds until the enable falls
ven   enc 0 pwl(0 0 100n 0 105n 1 4300n 1 4305n 0 4400n 0 4405n 1 8300n 1 8305n 0)
vgo   goc 0 pwl(0 0 200n 0 205n 1 4200n 1 4205n 0 4500n 0 4505n 1 8100n 1 8105n 0)
ben   ens 0 v = v(VIN)*v(enc)
bgo   gos 0 v = v(VIN)*v(goc)
ren   ens en 1k
rgo   gos go 1k
vref  vrefs 0 1.2
rref  vrefs VREF 10k
x1    VIN VOUT 0 VREF en go ton oneshot
* load: one 5 V inverter
xli   tonb ton 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp   tonb ton VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(go) v(ton) v(en) i(vvin) i(vvos) i(vref) v(x1.nm)
let vins  = vector(5)
let vouts = vector(5)
let vins[0] = 3.3
let vins[1] = 2.5
let vins[2] = 4.5
let vins[3] = 2.5
let vins[4] = 3.3
let vouts[0] = 1.8
let vouts[1] = 1.8
let vouts[2] = 1.8
let vouts[3] = 0.5
let vouts[4] = 3.2
let tn = vector(5)
let misc = vector(6)*0 + 999
let k   = vector(5)
let i = 0
let fail = 0
while i < 5
  let vi = vins[i]
  let vo = vouts[i]
  alter vvin dc = $&vi
  alter vvos dc = $&vo
  tran 0.5n 20u
  let half = vi/2
  let tton = -1
  meas tran ten1 when v(en)=$&half rise=1
  meas tran tgo  when v(go)=$&half rise=1
  meas tran tton when v(ton)=$&half rise=1
  if tton < tgo
    echo "oneshot bench: no trip after go at VIN $&vi V, VOUT $&vo V"
    let fail = 1
  end
  meas tran tgo2 when v(go)=$&half rise=2
  meas tran tton2 when v(ton)=$&half rise=2
  meas tran tenf when v(en)=$&half fall=1
  meas tran ttof when v(ton)=$&half fall=1
  let tn[i] = (tton - tgo)*1e9
  let k[i] = tn[i]*1e-3*(vi - vo)
  if i = 4
    let tn[i] = (tton - ten1)*1e9
  end
  if i = 0
    let misc[0] = (tton2 - tgo2)*1e9
    let misc[1] = (ttof - tenf)*1e9
    meas tran ivin avg i(vvin) from=110n to=8100n
    meas tran ivos avg i(vvos) from=110n to=8100n
    meas tran jvin avg i(vvin) from=18u to=20u
    meas tran jvos avg i(vvos) from=18u to=20u
    meas tran jref avg i(vref) from=18u to=20u
    let misc[5] = abs(jref)*1e9
    let misc[2] = -(ivin + ivos)*1e6
    let misc[3] = abs(jvin + jvos)*1e9
    meas tran nmf find v(x1.nm) at=195n
    let nm98 = 0.98*nmf
    meas tran tnm when v(x1.nm)=$&nm98 rise=1
    meas tran ten when v(en)=$&half rise=1
    let misc[4] = (tnm - ten)*1e9
  end
  let i = i + 1
end
let tgt = vector(3)
let tgt[0] = 1100/(3.3-1.8)
let tgt[1] = 1100/(2.5-1.8)
let tgt[2] = 1100/(4.5-1.8)
let ton2_ns = misc[0]
let reset_ns = misc[1]
let ien_ua = misc[2]
let idle_na = misc[3]
let bias_settle_ns = misc[4]
let vref_idle_na = misc[5]
let e33 = tn[0]/tgt[0] - 1
let e25 = tn[1]/tgt[1] - 1
let e45 = tn[2]/tgt[2] - 1
let ipk_startup_ma = 2.5*tn[3]*1e-9/10e-6*1e3
let t33 = tn[0]
let t25 = tn[1]
let t45 = tn[2]
let t05 = tn[3]
let tcl = tn[4]
let k33 = k[0]
let k25 = k[1]
let k45 = k[2]
echo "ton_ns_3v3 = $&t33"
echo "ton_ns_2v5 = $&t25"
echo "ton_ns_4v5 = $&t45"
echo "ton_ns_2v5_vout0v5 = $&t05"
echo "ton_ns_clamp_from_en_3v3_vout3v2 = $&tcl"
echo "ton2_ns_3v3 = $&ton2_ns"
echo "k_uvs_3v3 = $&k33"
echo "k_uvs_2v5 = $&k25"
echo "k_uvs_4v5 = $&k45"
echo "err_vs_target_3v3 = $&e33"
echo "err_vs_target_2v5 = $&e25"
echo "err_vs_target_4v5 = $&e45"
echo "ipk_startup_ma = $&ipk_startup_ma"
echo "reset_ns = $&reset_ns"
echo "ien_ua = $&ien_ua"
echo "idle_na = $&idle_na"
echo "bias_settle_ns = $&bias_settle_ns"
echo "vref_idle_na = $&vref_idle_na"
if abs(e33) > 0.1
  let fail = 1
end
if abs(e25) > 0.2
  let fail = 1
end
if abs(e45) > 0.2
  let fail = 1
end
if ipk_startup_ma > 200
  let fail = 1
end
if idle_na > 1
  let fail = 1
end
if vref_idle_na > 0.1
  let fail = 1
end
if tcl < 2000
  let fail = 1
end
if tcl > 4100
  let fail = 1
end
if bias_settle_ns > 50
  let fail = 1
end
if reset_ns > 50
  let fail = 1
end
if fail = 0
  echo "oneshot bench: PASS"
else
  echo "oneshot bench: FAIL"
end
quit
.endc
.end
