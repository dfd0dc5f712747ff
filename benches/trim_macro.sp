* trim_macro: the production trim on the whole Celhys macro, VIN {vin_trim}, armed, TEST high, VOUT forced
* Template of benches/trim.py, which fills the @@...@@ fields and writes two decks from it (the Celhys
* architecture, Budgets: Trim). "tran" runs the trim logic (rtl/trim_fsm.sv in d_cosim through Icarus) against
* the transistors. "sweep" measures on the same sample, independently of the logic, FB at every code with VOUT at
* 1.800 V and TEST high, the TEST offset at code 16, and the falling trip at code 16 from a slow fall of VOUT;
* trim.py refers the trip to every code through its FB ratio (the comparator sees only FB). The sweep is a
* transient: with ngbehavior=hsa, which the kit needs, every point of a .dc sweep of the macro falls back to gmin
* stepping (about 3 s a point). Lines between a "tran" or "sweep" marker and the "end" marker belong to that deck
* alone; they hold sources, loads and XSPICE elements only. The macro is the first and only subcircuit instance
* of both decks, so both expand the same kit devices in the same order and, from the same seed, draw the same
* mismatch sample.
.include @@HEADER@@
.include @@NETLIST@@
.include @@TOP@@
.param vin_trim=@@VIN@@

xdut VIN 0 SW VOUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST CMP celhys

* ---- tester fixture, as in the regulate bench ----
* VIN from the source through 1 Ohm into the 10 uF storage capacitor (0.1 Ohm ESR)
vsrc src 0 {vin_trim}
rsrc src vin_b 1
cst vin_b cst_n 10u
rst cst_n 0 0.1
vmeas vin_b VIN 0
* VREF 1.200 V through 10 kOhm
vref vref_s 0 1.2
rref vref_s VREF 10k
* TRIM and TEST pins: 1.8 V drivers through 1 kOhm into 1 pF of pin and pad
rt0 d0 TRIM0 1k
rt1 d1 TRIM1 1k
rt2 d2 TRIM2 1k
rt3 d3 TRIM3 1k
rt4 d4 TRIM4 1k
rtest dt TEST 1k
cp0 TRIM0 0 1p
cp1 TRIM1 0 1p
cp2 TRIM2 0 1p
cp3 TRIM3 0 1p
cp4 TRIM4 0 1p
cpt TEST 0 1p
* the inductor stays on SW (the anti-ring switch holds SW at VOUT in idle); the tester's source forces VOUT
lind SW lx 10u
rind lx VOUT 1.57
* CMP pin: the tester's logic input and 50 fF of wire
ccmp CMP 0 50f
* Gear integration: with the trapezoidal rule the CMP buffer's output rang from point to point after the flip
.option method=gear
* KLU: in TEST mode no packet runs, and it saves a fifth of the time; the switching decks run without it
.option klu
* Step control as in a deck with a code model (trtol 1) and a charge tolerance below a gate's charge. With
* ngspice's trtol 7 and chgtol 1e-14 the sweep let the packet latch and the HS latch flip within one step with
* no input, and the HS drove SW into the forced VOUT.
.option trtol=1 chgtol=1e-16
* the bias as after power-up: its start-up capacitor empty, so that the operating point cannot settle in the
* zero-current state of the beta multiplier, which a deck with no VIN ramp otherwise may
.ic v(xdut.xbias.su)=0

*@@ tran
* settled and armed (the tester trims after start-up): VOUT, C_boot and the latches as in the regulate bench
vforce VOUT 0 @@VFORCED@@
vtest dt 0 1.8
.ic v(xdut.boot)={vin_trim+@@VFORCED@@} v(SW)=@@VFORCED@@
+ v(xdut.xps.rx)={vin_trim+@@VFORCED@@} v(xdut.xps.ry)=@@VFORCED@@ v(xdut.xps.hsq)=@@VFORCED@@
+ v(xdut.xps.hsqb)={vin_trim+@@VFORCED@@} v(xdut.xseq.armed)={vin_trim} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vin_trim} v(xdut.xseq.stale)={vin_trim} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vin_trim} v(vin_b)={vin_trim} v(cst_n)=0
@@NODESET@@
* the tester's clock (1 MHz), reset and start: 1.8 V drivers through 1 kOhm into 50 fF, 5 ns edges
vck ck0 0 pulse(0 1.8 0.25u 5n 5n 0.495u 1u)
rck ck0 ck 1k
cck ck 0 50f
vrs rs0 0 pwl(0 1.8 @@TRESET@@ 1.8 @@TRESET5@@ 0)
rrs rs0 rs 1k
crs rs 0 50f
vst st0 0 pwl(0 0 @@TSTART@@ 0 @@TSTART5@@ 1.8 @@TSTARTE@@ 1.8 @@TSTARTE5@@ 0)
rst0 st0 st 1k
cst0 st 0 50f
* the logic: input thresholds 1/3 and 2/3 of 1.8 V, 1 ns delays; outputs 0/1.8 V with 3 ns edges
ain [ck rs st CMP] [dck drs dst dcmp] trim_adc
.model trim_adc adc_bridge in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n
* d_cosim with Icarus maps a vector port MSB first: code[4:0] -> dq4..dq0, decisions[2:0] -> dn2..dn0
afsm [dck drs dst dcmp] [dq4 dq3 dq2 dq1 dq0 ddone dn2 dn1 dn0] trim_fsm
.model trim_fsm d_cosim simulation="ivlng" sim_args=["@@VVP@@"] delay=1n
aout [dq4 dq3 dq2 dq1 dq0 ddone dn2 dn1 dn0] [d4 d3 d2 d1 d0 done n2 n1 n0] trim_dac
.model trim_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=3n t_fall=3n
* done and the decision count read out through 100 kOhm loads
rld0 done 0 100k
rld1 n2 0 100k
rld2 n1 0 100k
rld3 n0 0 100k
.control
set num_threads=1
save v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(done) v(n2) v(n1) v(n0) v(xdut.fb) v(CMP) v(xdut.xseq.armed)
tran 20n @@TSTOP@@ 0 100n
@@TRANMEAS@@
quit
.endc
*@@ end

*@@ sweep
* trim.py's waveforms: from 40 us, once `ready` has risen and the macro is armed again, code 0..31 for 8 us each
* with VOUT at 1.800 V and TEST high (FB sampled near the end of each step); VOUT up to 1.850 V at code 16, FB with
* TEST high, then low (packets stay off: VOUT is above every trip);
* then TEST high while the tester steps VOUT to 1.890 V and ramps it down at 0.5 mV/us: the falling trip,
* approached from above as in the trim. Pin edges 3 ns, through the 1 kOhm and 1 pF above.
vforce VOUT 0 pwl(@@PWLVOUT@@)
vt0 d0 0 pwl(@@PWL0@@)
vt1 d1 0 pwl(@@PWL1@@)
vt2 d2 0 pwl(@@PWL2@@)
vt3 d3 0 pwl(@@PWL3@@)
vt4 d4 0 pwl(@@PWL4@@)
vtest dt 0 pwl(@@PWLTEST@@)
* settled and armed, as in the tran deck
.ic v(xdut.boot)={vin_trim+@@VFORCED@@} v(SW)=@@VFORCED@@
+ v(xdut.xps.rx)={vin_trim+@@VFORCED@@} v(xdut.xps.ry)=@@VFORCED@@ v(xdut.xps.hsq)=@@VFORCED@@
+ v(xdut.xps.hsqb)={vin_trim+@@VFORCED@@} v(xdut.xseq.armed)={vin_trim} v(xdut.xseq.armedb)=0
+ v(xdut.xseq.pk)=0 v(xdut.xseq.pkb)={vin_trim} v(xdut.xseq.stale)={vin_trim} v(xdut.xseq.staleb)=0
+ v(xdut.xseq.off)=0 v(xdut.xseq.offb)={vin_trim} v(vin_b)={vin_trim} v(cst_n)=0
@@NODESET@@
.control
set num_threads=1
save v(VOUT) v(CMP) v(xdut.fb) v(xdut.xseq.armed)
tran 20n @@TSTOP@@ 0 100n
@@FBMEAS@@
set wr_singlescale
set wr_vecnames
@@RAMPDATA@@
quit
.endc
*@@ end
.end
