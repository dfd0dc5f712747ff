powerstage runt: an hs_on pulse of a few ns must not leave the HS on, nor a precharge overlap the HS
.param vdd=4.5
.param tw=3n
.param mode=0
.param tp1={mode==0 ? 200n : 303n+tw}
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
Vpr pr_s 0 pwl(0 0 {tp1} 0 {tp1+1n} {vdd} {tp1+100n} {vdd} {tp1+101n} 0)
Vhs hs_s 0 pwl(0 0 301n 0 302n {vdd} {302n+tw} {vdd} {303n+tw} 0)
Vls ls_s 0 0
Var ar_s 0 0
Xd1 hs_s hs_on vin drv
Xd2 ls_s ls_on vin drv
Xd3 pr_s pre vin drv
Xd4 ar_s ar_on vin drv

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
if fails > 0
  echo "powerstage runt bench: FAIL"
else
  echo "powerstage runt bench: PASS"
end
.endc
.end
