Celhys step: load step 0.1 to 5 mA with 100 ns edges at VIN {vdd}, code 16, from a settled state at 0.1 mA
* The Celhys architecture, Budgets (Dip). Fixture as in the regulate bench: VIN from the source through 1 Ohm into
* 10 uF (0.1 Ohm ESR); 10 uH with 1.57 Ohm; 4.7 uF with 20 mOhm; VREF 1.200 V through 10 kOhm; TRIM pins from
* 1.8 V logic through 1 kOhm; TEST low.
* Settled state at 0.1 mA: VOUT at the falling trip, C_boot full, the inductor empty and every latch idle and
* armed (as in the regulate bench), so the run opens with one crossing's packets, as every crossing at 0.1 mA
* does (each starts from an idle, with its precharge).
* Where the step falls: the worst place in the packet pattern. A bench trigger (XSPICE) starts the step's
* 100 ns edge 3 us after the comparator's output first falls, i.e. after the last packet of the crossing has
* ended, with VOUT at the top of its ripple: VOUT must then fall through the whole hysteresis band, and the
* comparator's delay, before the next packet answers.
* dip_mv is the deepest fall of VOUT below its value at the step's start (the start of the 100 ns edge), over
* a fixed window of 60 us after it, which holds the fall, the answering packets, the recovery and, at every
* corner, the next crossing's minimum too (the run ends at 100 us, so a step later than 40 us fails the window).
* Also printed: t_step_us (the step's start), vout_step_v (VOUT there), t_min_us (time of the minimum after
* the step's start), vout_end_v (VOUT at the window's end), packets (HS turn-ons inside the window).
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
.param ilo=0.1m
.param ihi=5m
.csparam vdd={vdd}
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16) - 2*floor(code/32)'
vsrc src 0 {vdd}
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
vmeas vin_b VIN 0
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
lind SW lx 10u
rind lx VOUT 1.57
cout VOUT co_n 4.7u
resr co_n 0 20m
* ---- bench: the step's trigger. A flip-flop with its data high is clocked by the first falling edge of the
* comparator's output and answers 3 us later; a DAC bridge turns that into a 0-to-1 ramp of 100 ns. ----
acadc [xdut.cmpd] [dcmp] trgadc
vtone tone 0 {vdd}
atone [tone] [tdone] trgadc
.model trgadc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-9 fall_delay=1e-9)
atinv dcmp dcmpb trginv
.model trginv d_inverter(rise_delay=1e-9 fall_delay=1e-9)
atdff tdone dcmpb null null tq tqb trgdff
.model trgdff d_dff(clk_delay=3e-6 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-9 fall_delay=1e-9)
atdac [tq] [trig] trgdac
.model trgdac dac_bridge(out_low=0 out_high=1 t_rise=100e-9 t_fall=100e-9)
* the load: 0.1 mA, then 5 mA along the trigger's 100 ns ramp
bload VOUT 0 i = {ilo} + {ihi - ilo}*v(trig)
.ic v(VOUT)=1.800 v(co_n)=0 v(xdut.boot)={vdd+1.800} v(SW)=1.800
+ v(xdut.xps.rx)={vdd+1.800} v(xdut.xps.ry)=1.800 v(xdut.xps.hsq)=1.800 v(xdut.xps.hsqb)={vdd+1.800}
+ v(xdut.xseq.armed)={vdd} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vdd} v(xdut.xseq.stale)={vdd} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vdd} v(vin_b)={vdd} v(cst_n)=0
* FB at its code-16 share of VOUT (as in the regulate bench)
+ v(xdut.fb)={1.800*2/3}
* gmin stepping first, from the settled state's .ic
.option noopiter
* Gear integration: the trapezoidal rule rings the logic's latch nodes at the SW edges (as in the regulate bench)
.option method=gear
* charge tolerance 1e-15 C: at ngspice's default (1e-14) the step control misses a latch of minimum gates that
* flips inside one step with its inputs idle
.option chgtol=1e-15
* the bias as after power-up: its start-up capacitor empty, so that the operating point cannot settle in the
* zero-current state of the beta multiplier, which a deck with no VIN ramp otherwise may
.ic v(xdut.xbias.su)=0
.control
set num_threads=1
save VOUT trig i(lind) xdut.hs_on xdut.cmpd xdut.pre xdut.boot xdut.sw_i
tran 1n 100u 0 20n
meas tran tstep when v(trig)=0.001 rise=1
let tw = tstep + 60u
meas tran vstep find v(VOUT) at=tstep
meas tran vmin min v(VOUT) from=tstep to=tw
meas tran tmin min_at v(VOUT) from=tstep to=tw
meas tran vend find v(VOUT) at=tw
let dip_mv = 1000*(vstep - vmin)
let t_step_us = 1e6*tstep
let t_min_us = 1e6*tmin
let vthr = vdd/2
let hi = v(xdut.hs_on) gt vthr
let n = length(hi)
let tt = time[1,n-1]
let w = (tt ge tstep) * (tt lt tw)
let eh = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let packets = mean(eh*w)*length(w)
echo "dip_mv = $&dip_mv"
echo "t_step_us = $&t_step_us"
echo "vout_step_v = $&vstep"
echo "t_min_us = $&t_min_us"
echo "vout_end_v = $&vend"
echo "packets = $&packets"
* switching stress and reverse current over the whole run
meas tran il_min min i(lind)
let il_min_ma = 1000*il_min
meas tran vboot_max max v(xdut.boot)
let bsw = v(xdut.boot) - v(xdut.sw_i)
meas tran vboot_sw_max max bsw
meas tran vsw_max max v(xdut.sw_i)
let pr = v(xdut.pre) gt vthr
let cr = v(xdut.cmpd) gt vthr
let np = length(pr)
let precharges = mean((pr[1,np-1] - pr[0,np-2]) gt 0.5)*(np - 1)
let crossings = mean((cr[1,np-1] - cr[0,np-2]) gt 0.5)*(np - 1)
echo "il_min_ma = $&il_min_ma"
echo "vboot_max = $&vboot_max"
echo "vboot_sw_max = $&vboot_sw_max"
echo "vsw_max = $&vsw_max"
echo "precharges = $&precharges"
echo "crossings = $&crossings"
.endc
.end
