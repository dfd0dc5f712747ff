powerstage hazards: runt hs_on pulses and an HS that is on with no request
.param vdd=4.5
.param tw=3n
.param mode=0
.param tp1={mode==0 ? 200n : (mode==1 ? 303n+tw : (mode==2 ? 160n : (mode==3 ? 200n : (mode==4 ? 100n : 1))))}
.param tpl={mode>2 ? 300n : 100n}
.param hson={mode<2 ? 1 : 0}
.param tfault={mode==2 ? 150n : (mode==4 ? 300n : 100n)}
.param wfault={mode==2 ? 5n : (mode==4 ? 5n : 200n)}
.param tset={mode==2 ? tfault : (mode==4 ? tfault : 1)}
.param thold={mode==2 ? tfault : 1}
.param tgate={mode==3 ? tfault : (mode==5 ? tfault : 1)}
.param tls={mode==4 ? 100n : (mode==5 ? 200n : 1)}
.include build/models_tt.spice
.include build/cells/powerstage.spice
.csparam vdd_v={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vin 1
Cst vin 0 10u
L1 sw lx 10u
RL lx vo 1.57
Co vo 0 4.7u
Rload vo 0 1.8k
Vpin vin vinp 0
XDUT vinp 0 sw boot vo hs_on ls_on pre ar_on swh powerstage

* the sequencer's drive: a precharge, then hs_on for tw only (mode 1: hs_on for tw, then a precharge at once as
* hs_on falls); ar_on stays low, as inside a packet
.subckt drv in out vdd
R1 in a 1k
Xp1 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 out b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 out b 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
Vpr pr_s 0 pwl(0 0 {tp1} 0 {tp1+1n} {vdd} {tp1+tpl} {vdd} {tp1+tpl+1n} 0)
Vhs hs_s 0 pwl(0 0 301n 0 302n {vdd*hson} {302n+tw} {vdd*hson} {303n+tw} 0)
Vls ls_s 0 pwl(0 0 {tls} 0 {tls+1n} {vdd} {tls+500n} {vdd} {tls+501n} 0)
Var ar_s 0 0
Xd1 hs_s hs_on vin drv
Xd2 ls_s ls_on vin drv
Xd3 pr_s pre vin drv
Xd4 ar_s ar_on vin drv

* faults with hs_on low. Mode 2: the HS latch forced set for 5 ns (both its nodes) as a precharge follows. Mode 3:
* the HS gate held 3.3 V above SW for 200 ns across the start of a precharge, from a source of its own, since
* holding the latch against its reset would drain C_boot. Mode 4: the latch's set node pulled for 5 ns while a
* precharge and ls_on hold the LS on. Mode 5: the HS gate held as in mode 3 while ls_on rises, with no precharge.
Vset set_s 0 pwl(0 0 {tset} 0 {tset+0.5n} 1 {tset+wfault} 1 {tset+wfault+0.5n} 0)
Sset xdut.hsqb sw set_s 0 swforce
Vhold hold_s 0 pwl(0 0 {thold} 0 {thold+0.5n} 1 {thold+wfault} 1 {thold+wfault+0.5n} 0)
Shold boot xdut.hsq hold_s 0 swforce
Vgate gate_s 0 pwl(0 0 {tgate} 0 {tgate+0.5n} 1 {tgate+wfault} 1 {tgate+wfault+0.5n} 0)
Egate hgf 0 sw 0 1
Vgf hgs hgf 3.3
Sgate hgs xdut.hg gate_s 0 swgate
.model swforce sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.model swgate sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.ic v(vo)=1.8 v(sw)=1.8 v(boot)={vdd+1.8} v(xdut.hsq)=1.8 v(xdut.hsqb)={vdd+1.8} v(xdut.rx)={vdd+1.8} v(xdut.ry)=1.8
.option method=gear

.control
set num_threads=1
let fails = 0
foreach w 2n 6n 9n 10n 11n 12n 13n 14n 16n 20n
  alterparam tw=$w
  reset
  tran 0.1n 1.5u
  let hgs = v(xdut.hg) - v(sw)
  meas tran hgs_end find hgs at=1.4u
  meas tran hgs_max max hgs from=300n to=1.4u
  echo "runt $w: HS gate max $&hgs_max V, at 1.4 us $&hgs_end V"
  if hgs_end > 0.5
    let fails = fails + 1
  end
end
alterparam mode=1
alterparam tw=300n
reset
tran 0.1n 1.5u
meas tran ipin_max max i(Vpin) from=300n to=1.4u
let ivin_pk_ma = 1000*ipin_max
echo "precharge as hs_on falls: VIN peak $&ivin_pk_ma mA"
if ivin_pk_ma > 300
  let fails = fails + 1
end
* the HS on with no request, then a precharge: the LS must wait for the HS gate to fall, and no current may pass
* through both switches (VIN 3.3 V, as in the start-up run that showed it). The VIN pin may carry the inductor's
* current and the LS turn-on's own draw (driver and refresh, about 30 mA); mode 4 is judged until ls_on ends, since
* the reverse current it leaves flies SW up as the LS turns off.
alterparam vdd=3.3
foreach m 2 3 4 5
  alterparam mode=$m
  reset
  save all @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[id]
  tran 0.1n 1.5u
  let both_max = 100
  let ist_max = 1
  let ipin_max = 1
  let il_max = 0
  let hs_up = 0
  let hs_down = 1
  let ls_up = 0
  let hgs_max = 100
  let tend = 1.4u
  if $m = 4
    let tend = 550n
  end
  let hgs = v(xdut.hg) - v(sw)
  let lgs = v(xdut.lsg)
  let both = (hgs + lgs - abs(hgs - lgs))/2
  let ihs = @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ils = @m.xdut.xmls.msky130_fd_pr__nfet_g5v0d10v5[id]
  let imin = (ihs + ils - abs(ihs - ils))/2
  let ist = (imin + abs(imin))/2
  meas tran both_max max both from=100n to=$&tend
  meas tran ist_max max ist from=100n to=$&tend
  meas tran ipin_max max i(Vpin) from=100n to=$&tend
  meas tran il_max max i(L1) from=100n to=$&tend
  let ist_ma = 1000*ist_max
  let ivin_pk_ma = 1000*ipin_max
  let il_pk_ma = 1000*il_max
  if $m <> 4
    meas tran hs_up when hgs=0.8 rise=1
    meas tran hs_down when hgs=0.8 fall=1
    meas tran ls_up when lgs=0.8 rise=1
    let hs_on_ns = 1e9*(hs_down - hs_up)
    let ls_after_ns = 1e9*(ls_up - hs_down)
    echo "mode $m: HS on $&hs_on_ns ns, LS on $&ls_after_ns ns after the HS is off, both gates at most $&both_max V"
    if ls_after_ns < 2
      let fails = fails + 1
    end
  else
    meas tran hgs_max max hgs from=100n to=$&tend
    echo "mode $m: HS gate at most $&hgs_max V with the LS on"
    if hgs_max > 0.5
      let fails = fails + 1
    end
  end
  echo "mode $m: through both switches at most $&ist_ma mA; VIN peak $&ivin_pk_ma mA, inductor peak $&il_pk_ma mA"
  if ist_ma > 5
    let fails = fails + 1
  end
  if ivin_pk_ma > il_pk_ma + 50
    let fails = fails + 1
  end
end
if fails > 0
  echo "powerstage runt bench: FAIL"
else
  echo "powerstage runt bench: PASS"
end
.endc
.end
