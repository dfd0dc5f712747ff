* Celhys top level
* ngspice is case-blind, so no net differs from another only by case (the comparator's VIN-level output is cmpd,
* the 1.8 V pin CMP). A subcircuit port named GND is the global ground, so the ground return's metal is lumped
* into the VIN and SW estimates. Until a block is drawn, the nets between blocks carry estimated parasitics.
.subckt celhys VIN GND SW VOUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST CMP

* ---- power nets (estimates) ----
* VIN pad to the high side's drain: 50 mOhm of top metal plus 30 mOhm of the ground return (estimate)
rvinp VIN vin_p 0.08
* low side and high side source to the SW pad: 30 mOhm plus 30 mOhm of ground return (estimate)
rswp sw_i SW 0.06
* VIN to the control blocks: a narrow branch, 1 Ohm (estimate)
rvinc VIN vin_c 1
* VOUT sense line to the divider, one-shot, anti-ring switch and CMP buffer: 5 Ohm (estimate)
rvout VOUT vout_s 5

* ---- blocks ----
xbias vin_c GND nb pb ready bias
xcmp  vin_c GND fb VREF nb cmpd comparator
xdiv  vout_s fb tap GND t0 t1 t2 t3 t4 tst divider
xos   vin_c vout_s GND VREF os_en swh ton oneshot
* the ZCD reads the switch node at the low side's drain (sw_i), before the pad's metal
xzcd  vin_c sw_i GND zcd_en zc zcd
xps   vin_p GND sw_i boot vout_s hs_on ls_on pre ar_on swh powerstage
xseq  vin_c GND vout_s nb pb ready cmpd ton zc swh tap VREF TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+     hs_on ls_on pre ar_on os_en zcd_en t0 t1 t2 t3 t4 tst CMP sequencer

* ---- wire capacitance of the small nets (estimates, ~0.1 fF/um of routing) ----
cw_fb    fb    0 20f
cw_tap   tap   0 20f
cw_vref  VREF  0 30f
cw_cmp   cmpd  0 30f
cw_nb    nb    0 60f
cw_pb    pb    0 60f
cw_rdy   ready 0 20f
cw_hs    hs_on 0 20f
cw_ls    ls_on 0 20f
cw_pre   pre   0 20f
cw_ar    ar_on 0 20f
cw_osen  os_en 0 15f
cw_zcen  zcd_en 0 15f
cw_ton   ton   0 15f
cw_zc    zc    0 15f
cw_swh   swh   0 15f
cw_t0    t0    0 20f
cw_t1    t1    0 20f
cw_t2    t2    0 20f
cw_t3    t3    0 20f
cw_t4    t4    0 20f
cw_tst   tst   0 20f
cw_cmpo  CMP   0 50f
.ends celhys
