Celhys start-up: VIN 0 to {vdd} in 100 us, 1 mA; HS latch preset on with C_boot empty; TEST and code 31 until POR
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
.param tramp=100u
.param tsettle=400u
.param tstop=900u
.csparam vdd={vdd}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.param b0='code - 2*floor(code/2)'
.param b1='floor(code/2) - 2*floor(code/4)'
.param b2='floor(code/4) - 2*floor(code/8)'
.param b3='floor(code/8) - 2*floor(code/16)'
.param b4='floor(code/16) - 2*floor(code/32)'
* VIN from 0 in 100 us through 1 Ohm into the 10 uF storage capacitor
vsrc src 0 pwl(0 0 {tramp} {vdd})
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
* i(vmeas) is positive into the VIN pin
vmeas vin_b VIN 0
* ---- the chip's reference: 1.200 V once VIN passes 1.3 V (a smooth 40 mV step), 10 kOhm into 300 pF ----
bvbg vbg 0 v = 0.6*(1 + tanh((v(VIN) - 1.3)/0.01))
rref vbg VREF 10k
cref VREF 0 300p
* ---- the chip's 1.8 V logic (supplied by VOUT) and its 1.6 V POR: por goes from 0 to 1 once, as VOUT first
* passes 1.6 V ----
apadc [VOUT] [dpor] poradc
.model poradc adc_bridge(in_low=1.599 in_high=1.601 rise_delay=1e-9 fall_delay=1e-9)
vpone pone 0 {vdd}
apone [pone] [dpone] oneadc
.model oneadc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-9 fall_delay=1e-9)
apdff dpone dpor null null porq porqb pordff
.model pordff d_dff(clk_delay=1e-9 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-9 fall_delay=1e-9)
apdac [porq] [por] pordac
.model pordac dac_bridge(out_low=0 out_high=1 t_rise=10e-9 t_fall=10e-9)
* before the POR every pin is high at the logic's supply; after it TEST is low and TRIMk is bit k of the code
btest tsts 0 v = max(v(VOUT), 0)*(1 - v(por))
bt0 t0s 0 v = max(v(VOUT), 0)*(1 - v(por) + {b0}*v(por))
bt1 t1s 0 v = max(v(VOUT), 0)*(1 - v(por) + {b1}*v(por))
bt2 t2s 0 v = max(v(VOUT), 0)*(1 - v(por) + {b2}*v(por))
bt3 t3s 0 v = max(v(VOUT), 0)*(1 - v(por) + {b3}*v(por))
bt4 t4s 0 v = max(v(VOUT), 0)*(1 - v(por) + {b4}*v(por))
rtest tsts TEST 1k
rt0 t0s TRIM0 1k
rt1 t1s TRIM1 1k
rt2 t2s TRIM2 1k
rt3 t3s TRIM3 1k
rt4 t4s TRIM4 1k
xdut VIN 0 SW VOUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST CMP celhys
lind SW lx 10u
rind lx VOUT 1.57
cout VOUT co_n 4.7u
resr co_n 0 20m
* the 1 mA load, a sink with 100 mV of headroom
bload VOUT 0 i = {iload}*min(max(v(VOUT), 0)/0.1, 1)
* ---- bench: the run's end. A flip-flop clocked by the comparator's output takes "past 400 us" as its data,
* so it sets on the first falling-trip crossing after 400 us (not on a comparator already high then). ----
vlate late 0 pwl(0 0 {tsettle} 0 {tsettle + 1n} {vdd})
alate [late] [dlate] oneadc
acadc [xdut.cmpd] [dcmp] oneadc
aedff dlate dcmp null null endq endqb enddff
.model enddff d_dff(clk_delay=1e-9 set_delay=1e-9 reset_delay=1e-9 ic=0 rise_delay=1e-9 fall_delay=1e-9)
aedac [endq] [runend] pordac
* R5: the HS latch preset "on" (set node above reset node) with C_boot empty; everything else at 0 V
.ic v(VIN)=0 v(vin_b)=0 v(cst_n)=0 v(VOUT)=0 v(co_n)=0 v(SW)=0 v(lx)=0 v(xdut.boot)=0 v(xdut.sw_i)=0
+ v(xdut.xps.hsq)=0.3 v(xdut.xps.hsqb)=0 v(xdut.fb)=0
* gmin stepping first, as in the regulate bench
.option noopiter
* Gear integration: the trapezoidal rule rings the logic's latch nodes at the SW edges (as in the regulate bench)
.option method=gear
* KLU, and trtol kept at 7 beside the XSPICE devices: two to three times faster; against trtol 1, VOUT moved by
* at most 1.3 mV, the inductor currents by 1.5 mA and BOOT by 0.19 V
.option klu
.control
set num_threads=1
set xtrtol=7
save VOUT VIN VREF i(vmeas) i(lind) xdut.cmpd xdut.pre xdut.ready xdut.xseq.armed por runend xdut.boot xdut.sw_i
stop when v(runend) > 0.5
tran 1n $&tstop 0 20n
let vthr = vdd/2
meas tran tready when v(xdut.ready)=vthr rise=1
meas tran tarmed when v(xdut.xseq.armed)=vthr rise=1
meas tran tpor when v(por)=0.5 rise=1
let vrefok = abs(v(VREF) - 1.2) lt 0.012
meas tran tvref when vrefok=0.5 rise=1
meas tran vout_max max v(VOUT)
meas tran ivpk max i(vmeas)
meas tran ilpk max i(lind)
* the window: the last falling-trip crossing at or before tsettle, and the first after it
meas tran twin1 when v(xdut.cmpd)=vthr rise=1 from=$&tsettle
let hi = v(xdut.cmpd) gt vthr
let n = length(hi)
let tt = time[1,n-1]
let eh = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let before = eh*(tt le tsettle)
let twin0 = vecmax(before*tt)
meas tran vout_win avg v(VOUT) from=$&twin0 to=$&twin1
let t_win0_us = 1e6*twin0
let t_win1_us = 1e6*twin1
let t_ready_us = 1e6*tready
let t_vref_us = 1e6*tvref
let t_por_us = 1e6*tpor
let t_armed_us = 1e6*tarmed
let ivin_pk_ma = 1000*ivpk
let ipk_ma = 1000*ilpk
echo "vout_win = $&vout_win"
echo "vout_max = $&vout_max"
echo "t_win0_us = $&t_win0_us"
echo "t_win1_us = $&t_win1_us"
echo "t_ready_us = $&t_ready_us"
echo "t_vref_us = $&t_vref_us"
echo "t_por_us = $&t_por_us"
echo "t_armed_us = $&t_armed_us"
echo "ivin_pk_ma = $&ivin_pk_ma"
echo "ipk_ma = $&ipk_ma"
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
