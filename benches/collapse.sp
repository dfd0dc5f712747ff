Celhys collapse: VOUT pulled below the 1.6 V POR with VIN held at {vdd}; the waking logic drives TEST and code 31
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
.param iload=1m
.csparam vdd={vdd}
* regulating at code 16 and 1 mA, then 150 mA more from 20 to 40 us pulls VOUT below the 1.6 V POR
vsrc src 0 {vdd}
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
vmeas vin_b VIN 0
vref vref_s 0 1.2
rref vref_s VREF 10k
* ---- the chip's 1.8 V logic, supplied by VOUT, and its POR with hysteresis (1.6 V up, 1.5 V down) ----
apup [VOUT] [dup] porup
.model porup adc_bridge(in_low=1.599 in_high=1.601 rise_delay=1e-9 fall_delay=1e-9)
apdn [VOUT] [ddn] pordn
.model pordn adc_bridge(in_low=1.499 in_high=1.501 rise_delay=1e-9 fall_delay=1e-9)
apinv ddn ddnb porinv
.model porinv d_inverter(rise_delay=1e-9 fall_delay=1e-9)
vpone pone 0 {vdd}
apone [pone] [dpone] oneadc
.model oneadc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-9 fall_delay=1e-9)
apsr dup ddnb dpone null null porq porqb porsr
.model porsr d_srlatch(sr_delay=1e-9 enable_delay=1e-9 set_delay=1e-9 reset_delay=1e-9 ic=1 rise_delay=1e-9 fall_delay=1e-9)
apdac [porq] [por] pordac
.model pordac dac_bridge(out_low=0 out_high=1 t_rise=10e-9 t_fall=10e-9)
* while the POR is clear every pin is high at the logic's supply; after it TEST is low and TRIM is code 16
btest tsts 0 v = max(v(VOUT), 0)*(1 - v(por))
bt0 t0s 0 v = max(v(VOUT), 0)*(1 - v(por))
bt1 t1s 0 v = max(v(VOUT), 0)*(1 - v(por))
bt2 t2s 0 v = max(v(VOUT), 0)*(1 - v(por))
bt3 t3s 0 v = max(v(VOUT), 0)*(1 - v(por))
bt4 t4s 0 v = max(v(VOUT), 0)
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
* the 1 mA load and the 150 mA overload from 20 to 40 us, sinks with 100 mV of headroom
bload VOUT 0 i = ({iload} + 0.15*(time > 20u)*(time < 40u))*min(max(v(VOUT), 0)/0.1, 1)
* settled, armed, code 16, as in the regulate bench
.ic v(VOUT)=1.801 v(co_n)=0 v(xdut.boot)={vdd+1.801} v(SW)=1.801
+ v(xdut.xps.rx)={vdd+1.801} v(xdut.xps.ry)=1.801 v(xdut.xps.hsq)=1.801 v(xdut.xps.hsqb)={vdd+1.801}
+ v(xdut.xseq.armed)={vdd} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vdd} v(xdut.xseq.stale)={vdd} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vdd} v(vin_b)={vdd} v(cst_n)=0
+ v(xdut.fb)={1.801*2/3}
* gmin stepping first and Gear integration, as in the regulate bench; trtol kept at 7 beside the XSPICE devices
* (twice as fast; against trtol 1 at ff_hot the mean VOUT at the end moved by 2.6 mV, the POR by 7 us)
.option noopiter
.option method=gear
* the bias as after power-up: its start-up capacitor empty, so that the operating point cannot settle in the
* zero-current state of the beta multiplier, which a deck with no VIN ramp otherwise may
.ic v(xdut.xbias.su)=0
.control
set num_threads=1
set xtrtol=7
save VOUT i(lind) xdut.xseq.armed por xdut.cmpd xdut.pre xdut.boot xdut.sw_i
tran 1n 300u 0 20n
let vthr = vdd/2
meas tran vout_min_v min v(VOUT)
meas tran tdis when v(xdut.xseq.armed)=vthr fall=1
meas tran trearm when v(xdut.xseq.armed)=vthr rise=1
meas tran tpor when v(por)=0.75 rise=1
meas tran vout_end_v avg v(VOUT) from=250u to=300u
echo "vout_end_v = $&vout_end_v"
echo "vout_min_v = $&vout_min_v"
let t_disarm_us = 1e6*tdis
echo "t_disarm_us = $&t_disarm_us"
let t_por_us = 1e6*tpor
echo "t_por_us = $&t_por_us"
let t_rearm_us = 1e6*trearm
echo "t_rearm_us = $&t_rearm_us"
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
