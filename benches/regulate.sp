Celhys regulate: 1 mA, VIN {vdd}, code {code}; settled start, three packet periods from the second crossing
.include build/models_tt.spice
.include build/cells/bias.spice
.include build/cells/comparator.spice
.include build/cells/divider.spice
.include build/cells/oneshot.spice
.include build/cells/zcd.spice
.include build/cells/powerstage.spice
.include build/cells/sequencer.spice
.include spice/celhys.spice
.param vdd=3.3
.param code=16
.param iload=1m
.csparam vdd={vdd}
.csparam iload={iload}
* stops at the fifth falling-trip crossing (cmpd rising); 1.5 ms is a ceiling
.param tstop=1.5m
.csparam tstop={tstop}
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16) - 2*floor(code/32)'
* source, 1 Ohm, storage capacitor 10 uF / 0.1 Ohm
vsrc src 0 {vdd}
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
vmeas vin_b VIN 0
* VREF through 10 kOhm; TRIM from 1.8 V logic through 1 kOhm; TEST low
vref vref_s 0 1.2
rref vref_s VREF 10k
vt0 t0s 0 {1.8*b0}
vt1 t1s 0 {1.8*b1}
vt2 t2s 0 {1.8*b2}
vt3 t3s 0 {1.8*b3}
vt4 t4s 0 {1.8*b4}
rt0 t0s TRIM0 1k
rt1 t1s TRIM1 1k
rt2 t2s TRIM2 1k
rt3 t3s TRIM3 1k
rt4 t4s TRIM4 1k
rtest TEST 0 1k
xdut VIN 0 SW VOUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST CMP celhys
* ---- bench: crossing counter (stops the run at five crossings) ----
acadc [xdut.cmpd] [dcmp] cntadc
vcone cone 0 {vdd}
acone [cone] [done] cntadc
.model cntadc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-9 fall_delay=1e-9)
act0 done dcmp null null cq0 cq0b cnttff
act1 done cq0b null null cq1 cq1b cnttff
act2 done cq1b null null cq2 cq2b cnttff
.model cnttff d_tff(clk_delay=1e-9 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-9 fall_delay=1e-9)
acdac [cq0 cq2] [cc0 cc2] cntdac
.model cntdac dac_bridge(out_low=0 out_high=1 t_rise=10e-9 t_fall=10e-9)
bcnt5 cnt5 0 v = v(cc0)*v(cc2)
* 10 uH (Q 40 at 1 MHz), 4.7 uF / 20 mOhm, 1 mA
lind SW lx 10u
rind lx VOUT 1.57
cout VOUT co_n 4.7u
resr co_n 0 20m
iload VOUT 0 {iload}
* settled start: VOUT, C_boot, latches, armed
.ic v(VOUT)=1.801 v(co_n)=0 v(xdut.boot)={vdd+1.801} v(SW)=1.801
+ v(xdut.xps.rx)={vdd+1.801} v(xdut.xps.ry)=1.801 v(xdut.xps.hsq)=1.801 v(xdut.xps.hsqb)={vdd+1.801} v(xdut.xseq.armed)={vdd} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vdd} v(xdut.xseq.stale)={vdd} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vdd} v(vin_b)={vdd} v(cst_n)=0
* FB at its code-16 share of VOUT, so that the operating point starts the divider and the comparator on the
* solution that the rest of the settled state implies
+ v(xdut.fb)={1.801*2/3}
* gmin stepping first, from the settled state's .ic
.option noopiter
* 40 ns steps at most between packets: against 5 ns (tt, 3.3 V) mean VOUT within 0.05 mV, ripple 0.04 mV,
* efficiency 0.01 point; 100 ns let the crossing period drift by 10%
* Gear integration: with the trapezoidal rule the logic's latch nodes rang from point to point (+-4 V) at the
* SW edges at VIN 4.5 V and set and reset the packet latch falsely.
.option method=gear
* charge tolerance 1e-15 C: at ngspice's default (1e-14) the step control misses a latch of minimum gates that
* flips inside one step with its inputs idle
.option chgtol=1e-15
* the bias as after power-up: its start-up capacitor empty, so that the operating point cannot settle in the
* zero-current state of the beta multiplier, which a deck with no VIN ramp otherwise may
.ic v(xdut.xbias.su)=0
.control
set num_threads=1
save cnt5 VOUT VIN SW i(vmeas) i(lind) xdut.cmpd xdut.hs_on xdut.ls_on xdut.pre xdut.boot xdut.sw_i xdut.xps.hg xdut.xps.lsg xdut.zcd_en
* the gate and source of every power-stage transistor, for benches/vgs_max.py
save xdut.ar_on xdut.boot xdut.hs_on xdut.ls_on xdut.pre xdut.sw_i xdut.vin_p xdut.vout_s xdut.xps.ar_i
save xdut.xps.ar_onb xdut.xps.arg xdut.xps.gref xdut.xps.h1 xdut.xps.h2 xdut.xps.hg xdut.xps.hgb0 xdut.xps.hgl
save xdut.xps.hk xdut.xps.hon xdut.xps.hon_b xdut.xps.honb xdut.xps.hs_onb xdut.xps.hs_onb_d xdut.xps.hs_ond
save xdut.xps.hs_oni xdut.xps.hsq xdut.xps.hsqb xdut.xps.ls_a xdut.xps.ls_ad xdut.xps.ls_onb xdut.xps.ls_r
save xdut.xps.lsd xdut.xps.lsg xdut.xps.lsg_lo xdut.xps.lsg_lod xdut.xps.lsreq_b xdut.xps.mag_x xdut.xps.mag_y
save xdut.xps.mdh_x xdut.xps.mdl_x xdut.xps.mdr_x xdut.xps.mds_x xdut.xps.mhg_x xdut.xps.mid xdut.xps.mlr_x
save xdut.xps.mlr_y xdut.xps.mpb xdut.xps.mpg xdut.xps.mpg_x xdut.xps.mrp_x xdut.xps.mrp_y xdut.xps.msp_x
save xdut.xps.msr_x xdut.xps.msr_y xdut.xps.msw_x xdut.xps.ok xdut.xps.pi_x xdut.xps.pi_y xdut.xps.pre_i
save xdut.xps.preb xdut.xps.r4x xdut.xps.rg xdut.xps.rp xdut.xps.rx xdut.xps.rxb xdut.xps.ry xdut.xps.sd_y
save xdut.xps.sp xdut.xps.sr_b xdut.xps.sr_d xdut.xps.st_b xdut.xps.st_x xdut.xps.sw_x xdut.xps.swb xdut.xps.u1
save xdut.xps.u2 xdut.xps.uv xdut.xps.z
stop when v(cnt5) > 0.5
tran 1n $&tstop 0 40n
write vgs.raw
let vthr = vdd/2
meas tran t1 when v(xdut.cmpd)=vthr rise=2
meas tran t2 when v(xdut.cmpd)=vthr rise=5
meas tran vout_mean avg v(VOUT) from=t1 to=t2
meas tran vmax max v(VOUT) from=t1 to=t2
meas tran vmin min v(VOUT) from=t1 to=t2
meas tran v1 find v(VOUT) at=t1
meas tran v2 find v(VOUT) at=t2
* i(vmeas) is positive into the VIN pin
let pin = v(VIN)*i(vmeas)
let pout = v(VOUT)*iload
meas tran ein integ pin from=t1 to=t2
meas tran eout integ pout from=t1 to=t2
let ripple_mv = 1000*(vmax - vmin)
let dec = 0.5*4.7u*(v2*v2 - v1*v1)
let efficiency_pct = 100*(eout + dec)/ein
let vends_mv = 1000*abs(v2 - v1)
let bsw = v(xdut.boot) - v(xdut.sw_i)
meas tran vboot_sw_max max bsw
meas tran vboot_max max v(xdut.boot)
meas tran vsw_max max v(xdut.sw_i)
meas tran ipk max i(lind) from=t1 to=t2
let ipk_ma = 1000*ipk
let lsthr = 1.0
* the first ZCD-ended OFF phase in the window: ls_on (the sequencer's OFF request) falls on zc; the precharge
* turns the LS on inside the power stage without ls_on, so it is not taken for a zero crossing
meas tran tlsoff when v(xdut.ls_on)=vthr fall=1 from=t1
meas tran izc find i(lind) at=tlsoff
let i_zc_ma = 1000*izc
* dead time, gate to gate: the first HS turn-off in the window, then the LS turn-on after it
let hgs = v(xdut.xps.hg) - v(xdut.sw_i)
meas tran thsoff when hgs=lsthr fall=1 from=t1
meas tran tlson when v(xdut.xps.lsg)=lsthr rise=1 from=thsoff
let deadtime_ns = 1e9*(tlson - thsoff)
let hi = v(xdut.hs_on) gt vthr
* packets (rising edges of hs_on) between the window's ends, which are the 2nd and 5th falling-trip crossings:
* each of the three crossings in the window starts its packets after its own edge
let n = length(hi)
let tt = time[1,n-1]
let w = (tt ge t1) * (tt lt t2)
let eh = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let npk = mean(eh*w)*length(w)
let packets_per_crossing = npk/3
let pr = v(xdut.pre) gt vthr
let ep = (pr[1,n-1] - pr[0,n-2]) gt 0.5
let npr = mean(ep*w)*length(w)
let precharges_per_crossing = npr/3
meas tran il_min min i(lind)
let il_min_ma = 1000*il_min
echo "vout_mean = $&vout_mean"
echo "ripple_mv = $&ripple_mv"
if vends_mv < 2
  echo "efficiency_pct = $&efficiency_pct"
else
  echo "regulate: VOUT differs by $&vends_mv mV between the window's ends; no efficiency printed"
end
echo "vboot_sw_max = $&vboot_sw_max"
echo "vboot_max = $&vboot_max"
echo "vsw_max = $&vsw_max"
echo "ipk_ma = $&ipk_ma"
echo "i_zc_ma = $&i_zc_ma"
echo "deadtime_ns = $&deadtime_ns"
echo "packets_per_crossing = $&packets_per_crossing"
echo "precharges_per_crossing = $&precharges_per_crossing"
echo "il_min_ma = $&il_min_ma"
echo "vends_mv = $&vends_mv"
.endc
.end
