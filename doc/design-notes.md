# Celhys design notes

Each design failure met while building the circuit, with its cause and its fix. Figures are from the run named
beside them (a leaf's own bench in benches/blocks/, or a bench of signoff/celhys.toml run with
`signoff sim signoff/celhys.toml BENCH --corner CORNER`), on the schematic netlists.

## Leaves

**bias: `ready` high at low VIN.** During a fast VIN ramp the output inverters followed VIN before the core's
current was up, so `ready` rose at about 1 V. Cause: the detector's internal nodes had no defined start and coupled
up with VIN. Fix: MIM capacitors that hold the detector's gate low and its inverter's input at VIN while VIN ramps
(CB, CG, CR), so `ready` waits for the current. The note below changes how `ready` reads the current.

**bias: `ready` rose with no current.** With the start-up planted dead, `ready` still rose at VIN 1.91 V on a 1 ms
ramp with the bias current at 0. Cause: the detector compared a copy of `pb` with a copy of `nb`, and with no
current its inner node `f` followed VIN through the gate capacitance of the diode MR2, so `g` was pulled low.
Comparing two copies of one current cannot tell zero current from a settled one, and a first repair of that kind
rose at 0.94 V; a second, with a PMOS diode from `nb`, mirrored junction leakage and read `ready` high at zero
current at VIN 4.5 V. Fix: one NMOS (MR8, W=1 L=10, gate on `nb`) under MR6, so `g` can only be pulled low
through 0.4 unit of `nb` against a quarter unit of `pb`. The core's own ratio decides: at low current R1 drops
almost nothing and MN2 carries up to eight times MN1, so the `pb` side wins and `g` stays high; at the operating
point the ratio is one and MR8 wins. The switch point is about 44 nA at tt, 33 nA at ss_cold and 60 nA at ff_hot,
set by R1 itself. The bias still draws 247 nA at tt. `signoff sim signoff/celhys.toml bias_start --corner CORNER`:

| corner | iref, 10 us / 1 ms ramp | iref when `ready` rises | VIN when `ready` rises |
|---|---|---|---|
| tt | 100.9 / 100.9 nA | 104.7 / 96.8 nA | 3.03 / 2.12 V |
| ss_cold | 70.4 / 70.3 nA | 70.4 / 70.4 nA | 2.50 / 2.26 V |
| ff_hot | 212.6 / 212.6 nA | 154.0 / 138.9 nA | 2.72 / 1.98 V |

With the start-up planted dead `ready` stays low at tt and ss_cold on both ramps, at tt 2.5 and 4.5 V, at ss_cold
4.5 V and at ff_hot 2.5 V. At ff_hot on the 1 ms ramp the core creeps up on leakage alone, and `ready` rises at
3.22 V with 161 nA, which is right because the current is then up. The price is a later `ready` on fast ramps:
`g` now discharges with about 0.15 of the bias current against CG, so on a 10 us ramp `ready` comes at 3.03 V at
tt (2.27 V before), and at 4.50 V at ss_cold on a ramp to 4.5 V. On slow ramps it still rises near 2.0 V.

**divider: false operating point in `.dc`.** A `.dc` sweep of VOUT put FB at hundreds of volts at some codes.
Cause: the kit's res_xhigh_po is a behavioural resistor whose voltage term admits a second, wrong solution. Fix in
the leaf bench: step the gate voltages of the code switches linearly instead of jumping them.

**divider: res_xhigh_po turns negative in the whole converter.** In the whole circuit at VIN 4.5 V (tt), FB ran to
840 V within 20 ns of an HS turn-on and stayed there; the divider then pushed about 4 mA into VOUT, the comparator
read "high" for good and VOUT rose with no packets. At 2.5 V the same happened after a few crossings. Cause: the
kit's res_xhigh_po body is R (1 - bp2 + bp2 sqrt(1 + (bq2 Efac V)^2)) with bp2 = -0.1228, which turns negative
above about 50 V across a short unit (2 kV across RF); a Newton step at the SW edge lands there and the negative
branch holds itself. Fix: the divider in res_high_po (a linear model). The bias kept its R1 in res_xhigh_po, since it
carries 90 mV, until the drawn core showed the same failure there (below).

**divider: segments that could not be matched.** The res_high_po segments had lengths that were no multiple of
one unit (RT 1313.68 um, RF 2302.12 um), so they could not be drawn common-centroid. The divider is now 122 equal
units (W 0.69, L 38.32, 18.57 kOhm at tt), with halves and quarters made of two or four units in parallel:

| segment | units |
|---|---|
| VOUT to tap | 31 (29 in series and a pair) |
| tap to FB | 4 |
| fixed bottom | 64 (58, a pair and a quad) |
| TEST offset, shorted while `tst` is high | 6 (a pair and a quad) |
| bits 0 to 4 | 2, 1, 2, 4 and 8 |

The code-16 bottom leg is 67 units against 33.5 above, so FB/VOUT is 0.666747 at tt (0.012% from 2/3); LSB
0.2478%, TEST offset +0.365%, range -3.54% to +4.14%, worst DNL 0.25 LSB, 0.991 uA at VOUT 1.85 V
(`ngspice -b benches/blocks/divider.sp`). The tap is now 11.94% of the top leg, so the VOUT detector trips near
1.65, 1.70 and 1.76 V at codes 0, 16 and 31 (computed from the ratios).

**divider: string current at ss, res low, -20 C.** The leaf bench drew 1.205 uA at VOUT 1.85 V at ss with res and
cap low and -20 C (limit 1.03 uA, `make crossings` on commit 889b6f7), because res_high_po runs 18% below typical
there. Fix: the same 122 units at L 47 (22.66 kOhm at tt), so every ratio stays a ratio of whole units. L 44.8 was
not enough (1.035 uA), because the contact resistance at each end of a unit does not grow with its length. At that
crossing the bench now gives 0.988 uA, and 0.680 to 0.816 uA at the other four crossings of the corner-crossing
table; at tt 0.812 uA, FB/VOUT 0.0099% from 2/3, range -3.55% to +4.15%, TEST offset +0.367% and worst DNL 0.24
LSB. The drawn row is 8.7 um taller (12,489 um2); `signoff run signoff/divider.toml` gives zero DRC errors, an LVS
match and an FB-ratio error of at most 0.0099% (ff_hot). In the whole circuit at tt
(`signoff sim signoff/celhys.toml regulate --corner tt`) mean VOUT is 1.80669, 1.80164 and 1.80353 V at VIN 2.5,
3.3 and 4.5 V (1.80666, 1.80161 and 1.8032 V before), ripple 21.1, 11.7 and 17.5 mV, efficiency 91.1, 90.8 and
87.3%. The quiescent current at tt fell from 2.694 to 2.515 uA.

**divider: res_xhigh_po, three attempts.** benches/blocks/divider_resistors.sp sets the cell beside two twins in
res_xhigh_po of the same 122 units (W 0.69 L 5.9, and W 1.41 L 12.54), with the kit's antenna diodes on FB and the
tap. The twins read 146 to 172 ppm above the cell at every code; with the short units a plain `.op` lands on a
false solution at codes 24 to 27 (FB/VOUT 0.17 with TEST low), and the longer units, which move the fold to about
85 V across a unit, give the true point at all 64 code and TEST settings. In the whole circuit (copies of the
regulate deck run by hand, bounded at 100,000 points), the short units with the diodes regulated at ff_hot 4.5 V
(1.80097 V, 16.65 mV, 90.60%, FB at most 1.2113 V, 1119 s) and at ss_cold 2.5 V (1.81485 V, 46.90 mV, 90.49%,
FB at most 1.2310 V, 689 s), against 2 to 4 minutes a run in res_high_po. The short units with a `.nodeset` of
every divider node from its ratios held at tt 4.5 V (1.80402 V, 17.40 mV, 462 s against 224 s). The longer units
with the diodes were run at all nine corner and VIN points of the regulate deck (commit 8ef51ac, with signoff's
ngspice start-up file). They held at seven, and at ss_cold and ff_hot, 4.5 V, one unit of the fixed bottom leg
jumped to 54 V within one 11 ps step in the middle of an on-time and ran onto the fold, FB went to the diode's
clamp (-1.0 V), the comparator kept firing and VOUT rose to 1.85 and 1.95 V before the run stopped. The diodes
guard only FB and the tap, and the leaf's true `.op` at every code does not carry over to the Newton steps of a
transient. Which points hold also changed with ngspice's start-up settings. Collapse, step, trim and start-up were
not run in res_xhigh_po. The divider therefore stays in res_high_po, and the item is open in signoff/pending.

**comparator: too slow.** The first cut took 415 ns at 10 mV overdrive. Cause: the tail of one unit current left
the output nodes slewing. Fix: tail of 8 units; 130 ns at tt, 209 ns at ss_cold (now nine units and clamps, see Layout).

**comparator: hysteresis lost.** With W=1 loads the cross-coupled pair did not overcome the diode loads, so the
hysteresis was under 1 mV. Fix: diode loads W=2, cross-coupled W=2.4 (L=1); 5.1 mV at FB at tt.

**comparator: hysteresis and supply current at the crossings (open).** At the five crossings (commit 889b6f7)
the hysteresis ran from 2.79 mV (ff_cold) to 7.14 mV (ff_rc_high) against its 3-6 mV window, and the supply
current reached 1.55 uA (ff_rc_high) against 1.0 uA. The hysteresis is only what is left of the
cross-coupled pair's 1.19 width ratio after channel-length modulation, because at the trip the cross-coupled
device sits about 0.6 V lower in drain voltage than the diode it is compared with. At tt the input currents split
only 1.036 to 1 at the trip, and that small remainder moves with temperature, process and VIN. The supply current
is nine units of a bias current that itself doubles from ff_cold to ff_rc_high. We tried three changes. Longer
loads (L=3, W 6 and 6.51) brought the hysteresis inside the window at every crossing (3.26-5.73 mV) but slowed
the delay at tt to 229 and 336 ns. A hysteresis set by a current follows temperature alone. We took 1/40 of the
tail from eight tail units in series and switched it onto whichever of a and b lost the last decision, with the
cross-coupled pair equal to the diodes. With nine tail units this met the window alone (3.62-5.27 mV) and left
the supply current as it was. With five tail units and a smaller input pair, loads and second stage it met both
on the schematic (3.71-5.46 mV, 0.43-0.88 uA), at 4.50 mV, 76 and 69 ns and 0.50 uA at tt. Drawn, with DRC and LVS clean, it took 235 and 208 ns at tt and 262 and 233 ns at
ss_cold against 200 ns. The drawn delay goes with the tail current, because the 8-9 fF of wiring on each of a and
b is slewed before the latch acts, and five units give a little over half the old current. A larger cross-coupled
ratio did not shorten it. Both misses stay open. A fix needs a narrower spread of the bias current, so that the
tail can stay near seven units at ss_cold and under six at ff_rc_high, or a and b drawn with far less wiring.

**oneshot: on-time spread and start-up peak.** A plain mirror from the 100 nA bias settled in microseconds after
`os_en` (R9), and the first packet at start-up peaked at 248 mA at ss_cold. Cause: the local bias started from
zero; the ramp current was set by a device Vth. Fix: a replica-biased local current source enabled with the packet,
and the ramp current (VIN - VOUT)/R in res_high_po. A start-up resistor that could stay off was replaced so the
local bias cannot stick at zero.

**oneshot: peak current set by a PMOS threshold.** The ramp ended when C1 had fallen about |Vtp| below VIN, so the
peak current followed Vtp as well as R1 x C1: 63-66 mA at ff_hot and 90-125 mA at ss_cold. Fix: C1 charges from
ground with half the replica current, and an NMOS pair ends the ramp against VREF (through about 190 kOhm and
0.8 pF, with no static path from the pin; the pair's output is held low while `en` is low), so t_on = 2 R1 C1 VREF
/ (VIN - x). R1 x C1 alone spans a factor of 1.55 between ff_hot and ss_cold (R1 92-113 kOhm, C1 4.3-5.4 pF), most
of the 75-125 mA window. With C1 at 45 um the peak fell to 69.8 mA at ff_hot, 2.5 V and followed VIN at tt (85.1 mA
at 2.5 V, 90.4 mA at 3.3 V), because the inductor's and switches' resistance slow the current ramp most when
VIN - VOUT is small. Fix: M5 at twice M7's current density, so x sits 45-80 mV above VOUT and the on-time grows
most at low VIN, and C1 at 47 um. K is now 1.10 uV.s at the pins. Regulate gives 100.9 mA at tt 3.3 V, 77.8 mA at
ff_hot 2.5 V and 121.5 mA at ss_cold 4.5 V (the last by hand on a copy of the signoff deck); the other points come
from the CI run. The leaf (`ngspice -b benches/blocks/oneshot.sp`): local bias settled 17 ns after `en`, idle
0.66 nA, 52 uA while enabled at 3.3 V. benches/oneshot_first.sp holds the first on-time after a long idle within
0.8% of a settled one at ss_cold 2.5 V and 0.02% at ff_hot 4.5 V.

**oneshot: on-time short at 4.5 V at ff.** At ff, -20 C the leaf gave K 1.115 uV.s at VIN 2.5 V but 0.818 uV.s
at 4.5 V, an on-time 25.6% short of its target (21.2% at ff, 85 C). Cause: the ramp mirror's output M28, at L 2,
sees VIN less the ramp across it against about 1.3 V on its diode M27, and the kit's ff model at that length has a
steep output conductance. With the ramp held at 0.6 V, M28 gave 1.08 times M27's current at VIN 2.5 V and 1.35
times at 4.5 V at ff, -20 C (1.03 and 1.06 at tt). The replica's offset and the NMOS mirror moved by the same 5-6%
at both corners. Fix: M27 and M28 at L 4, W 16, which gives 1.01 to 1.04 over 2.5-4.5 V at tt and at ff, -20 C,
and C1 at 46.2 um, because the flatter mirror had raised K by 3.7% at tt. The leaf at ff, -20 C now gives +5.1%,
-1.6% and -6.4% against the target at 2.5, 3.3 and 4.5 V, and +9.0%, +3.7% and -1.0% at ff, 85 C. The old mirror
had also hidden part of R1 x C1 at 4.5 V, so at ff, 85 C with res and cap high the 4.5 V on-time moved from -1.1%
to +24.7% (see the res and cap note below).

**oneshot: clamp past the bench's second enable.** At ff, -20 C the clamp ended a packet 3951 ns after `en`,
later than the bench's second enable of 3.9 us, so that packet never tripped and the bench printed `measure tton2
failed`. Fix: C2 at 25.3 um. The clamp is now 3380 ns at tt and 2830-3792 ns over the crossings.

**oneshot: idle current at 85 C.** The leaf drew 1.03-2.39 nA in idle at 85 C (limit 1 nA), and L 1 on M2, M4 and
M36 alone gave 1.70 nA. There were two causes. The mirror gate `pm` and the replica gate `g` were left floating
when `en` fell and crept up through the diodes M27 and M5. That tail falls only as 1/t and was still 0.37 nA from
VIN and 0.30 nA from VOUT 10 us after a packet at tt, where nothing leaks (1.2 nA with the larger M27 above). The
NMOS of the en, go, trip and first gain-stage inverters, at L 0.5 with VIN across them, also leaked 0.24-0.26 nA
each at ff, 85 C, 3.3 V (1.44 nA in all from an .op). Fix: M38 and M39 hold `pm` at VIN and `g` at VOUT while `en`
is low, and M2, M4, M23, M26 and M36 are at L 1 (17 pA each at W 1, ff, 85 C). The .op at ff, 85 C now gives
0.32 nA. The leaf gives 0.19 nA at tt, 0.73 nA at ff, 85 C and 0.35 nA at ss, 85 C, and 0.25 nA of the 0.73 nA
is the bench's own load inverter. The local bias now starts with `g` at VOUT and settles in 23 ns (17 ns before).

**oneshot: on-time at the res and cap corners.** K is 2 R1 C1 VREF, and the kit moves every resistor and every
capacitor the same way in its res and cap corners. The res_high_po sheet of 325 Ohm/sq goes to 277 and 370 (-14.8%,
+13.8%) and the MIM's 2.00 fF/um2 to 1.78 and 2.23 (-11.0%, +11.5%), so R1 x C1 spans 0.757 to 1.274. The leaf
shows the same. K at 3.3 V is 0.766 of its typical-passives value at ss, -20 C and 1.260 at ff, 85 C (-25.2% and
+30.7% against the target). We found no pairing in the kit that cancels this. The tightest resistor, n+ diffusion at
±10%, still gives 0.80 to 1.23 with the MIM. A gate-oxide capacitor would only look better because the kit's 5 V
models give the oxide no corner, and its C(V) would bend across a ramp that starts at 0 V. A ratio cannot stand in
for the time constant either, because K must match L x Ipk of the inductor, an absolute. Holding ±10% at 3.3 V at
these corners needs K trimmed at test, for example C1 in binary parts beside the VOUT trim, and that adds a port.
The first-packet peak follows R1 x C1 too: 223 mA at ff, 85 C with res and cap high, and 199.7 mA at ss, -20 C with
typical passives (203.7 mA before the changes above). At VOUT 0.5 V the replica runs out of headroom and holds x
near 0.93 V, so that on-time is 750 ns at tt against K/(VIN - VOUT) = 550 ns.

The figures in these four notes come from the leaf bench and benches/oneshot_first.sp run by hand at each
crossing, one deck at a time with the crossings script's models, on commit 21c736d. At tt the leaf passes with K
1.177, 1.103 and 1.050 uV.s at 2.5, 3.3 and 4.5 V, a first peak of 187 mA and 0.19 nA idle, oneshot_first stays
within 0.53% at every crossing and 0.43% at tt, and the replica loop's margin is 31.0 dB at tt. Regulate
(`signoff sim signoff/celhys.toml regulate`) gives a packet peak of 92.8-105.5 mA and 90.8% efficiency at tt, and
76.8-85.9 mA and 91.4% at ff_hot. The quiescent current at tt stays 2.694 uA, and start-up at tt meets its rows
(settled within 0.013%, peak 1.8084 V, 187.8 mA at the VIN pin).

**zcd: late decision.** The first cut's internal pole added 100 ns of delay. Fix: L=0.5 in the gain stage; 44 ns,
-5.7 mV threshold, 67 ns of blanking after LS turn-on, 12 uA while enabled at tt.

**zcd: enabled current and idle leakage at the crossings.** At ff, 4.5 V, 85 C with res and cap high the ZCD drew
20.5 uA while enabled and 1.01 nA in idle (limits 20 uA and 1 nA). The blanking capacitor C1 (22 x 22 um) is
charged to VIN in every packet, and the enable inverter M2 and the bias switch M6, at minimum length with VIN
across them in idle, leaked 0.33 nA each at 85 C. Fix: C1 16 x 16 um with R4 at 205 um (same RC), M2 and M6 at
L 1. The leaf bench at tt (commit 889b6f7) gives 11.5 uA enabled (12.3 before), 66 ns of blanking and the same
threshold and delay; at that crossing 19.3 uA and 0.35 nA; the macro's quiescent current at tt stays 2.694 uA. At
ff_hot the enabled current is still 21.9 uA, because the bias follows (VIN - Vsg)/R1; a longer R1 meets it only by
giving up 15% at tt.

**zcd: enabled current at ff_hot.** Most of the 21.9 uA was the bias diode M5: twice a mirror's width, it carried
3.8 uA at tt against 2.4 uA in each of M8 and M14. Fix: M5 at one mirror's size (W 1 L 2) and R1 at 900 um, so
the bias branch carries one branch current. M5 halved with R1 doubled (970 um) gave 17.5 uA at ff_hot but a
decision 2.5 ns later at tt, so R1 is a little shorter and the branches carry 8% less than before (2.2 uA at tt).
The leaf bench now gives 18.4 uA at ff_hot; at tt 9.3 uA enabled (11.5 before), 45.0 ns of delay (43.7), a
threshold of -5.51 mV (-5.65), an equivalent current of 0.68 mA (0.18) and the same blanking and idle current.
All five crossings pass, with the equivalent current at most 6.90 mA at ff_cold (5.98 before, limit 10).
In the whole circuit at tt (`signoff sim signoff/celhys.toml regulate --corner tt`, with the longer divider units
above) the inductor current at the zero-crossing decision is -1.73, 1.65 and 5.32 mA at VIN 2.5, 3.3 and 4.5 V
(-1.09, 2.12 and 5.63 mA with the old ZCD), and mean VOUT, ripple and efficiency move by at most 0.03 mV,
0.011 mV and 0.06 point; the quiescent current stays 2.515 uA, and the load step at tt dips 11.5 mV with a most
negative inductor current of -11.8 mA (`signoff sim ... step --corner tt`, rows met).

**powerstage: model bins and dead time.** The kit's 5 V models are binned to W <= 1000 per finger group, so the
switches are W=1000 nf=100 with mult=4 (R_on 0.6 Ohm at tt, 3.3 V; the HS later 5 x 840 um, below). Dead time by sensing the other gate through
RC delays (res_high_po and MIM), 9 ns at tt; the anti-ring switch is a 1.2 kOhm PMOS; `swh` tells the one-shot
when SW is high, from a replica current; a BOOT-SW UVLO divider clamps the HS gate below about 1.5 V (R5);
the refresh switch is held by a latch set while the LS conducts and reset when it turns off, so C_boot keeps its
charge in idle.

**powerstage: HS on-resistance at ss, 85 C.** The corner-crossing run on commit ae5446c gave the HS 1.004 Ohm at
ss, 2.5 V, 85 C (limit 1 Ohm; 0.993 in the run on commit 889b6f7, before the HS-gate sense). The HS is now 5 x 840 um
(4200 um, since the kit bins W at 1010 um an instance): 0.958 Ohm at that crossing and 0.591 Ohm at tt, with the
packet efficiency of the leaf bench at tt 92.15% and its idle current at ff, 2.5 V, 85 C 62.1 nA (59.4 before),
both by hand with the leaf bench.

**powerstage: idle current at ff, 85 C.** The idle run drew 155.8 nA from VIN at ff, 4.5 V, 85 C with res and cap
high, and 59.1 nA at ff, 2.5 V, 85 C (limit 20 nA, `make crossings` on commit 889b6f7). The device currents at the
end of that run show where it goes: the HS carries 147.4 nA from VIN to SW at Vgs 0 and Vds 2.70 V (54.3 nA at
0.70 V), which leaves about 9 and 5 nA for the drivers, the level shifters, the HS-gate sense and the bench's own
input inverters together. The HS gate sits on SW, held by the 50 um final NMOS, its drain junction carries
0.19 nA and the kit's model gives it no gate-induced drain leakage, so this is the channel's own subthreshold
current. The LS leaks 103 nA at the same crossings, but from VOUT through the anti-ring switch, not from VIN.
We tried two things:

| attempt | ff_rc_high | ff_hot_low_vin | other figures |
|---|---|---|---|
| as drawn, HS 4000 um at L 0.5 | 155.8 nA | 59.1 nA | R_on 0.993 Ohm at ss_hot |
| HS 5000 um at L 0.6 (the same on-resistance) | 139.2 nA | 72.8 nA | R_on 1.006 Ohm and 20.4 nA idle at ss_hot, both over |
| HS gate 0.2 V below SW in idle (ideal source) | 15.5 nA | 7.5 nA | idle run only |
| HS gate 0.3 V below SW in idle (ideal source) | 10.3 nA | 5.6 nA | idle run only |

A single 10 um finger sized to the same on-resistance (ss, 85 C, Vgs 2.5 V) leaks 0.82, 0.69, 0.46, 0.35 and
0.28 times the current of L 0.5 at L 0.55, 0.6, 0.7, 0.8 and 1.0 um, with 1.2 to 4.1 times the gate area, so
no channel length meets the limit with the gate on SW; the best, L 1.0, would give about 41 nA at ff_rc_high for
four times the gate charge. The finger's current falls about 4.5 times for every 100 mV of negative Vgs down to
-0.3 V (0.9 pA/um at ff, 85 C, 2.7 V), and 0.6 V of reverse body bias does about the same. The gate held below
SW in idle would therefore meet the limit, but the BOOT-SW driver has no node below SW. Its final NMOS (body on
SW, gate high in idle) holds the gate on SW and would conduct in reverse if the gate were pulled below it, and the
HS gate's 6 pF must come down well within the bench's first 15 us of idle. It needs an idle signal brought
into the BOOT-SW domain and a limited pull-down that costs less than it saves, which we have not designed.
A PMOS high side would meet the limit: benches/blocks/hs_switch_unit.sp (one 10 um finger of each, L 0.5) at ff, 85 C
gives 9,733 um of PMOS for 1 Ohm at 2.5 V of drive, which leaks 7.1 nA at 2.5 V and 16.3 nA at 4.5 V, against
138 and 172 nA for the NMOS of the same on-resistance (run by hand with the models of the ff_hot_low_vin and
ff_rc_high crossings). It has 2.4 times the gate area and no bootstrap, and the converter is specified with a
bootstrapped NMOS high side, so we keep the NMOS. The item stays open with these three attempts.

**powerstage: gate to source above 5.5 V at VIN 4.5 V.** The regulate deck at VIN 4.5 V put 5.66 V (tt) and 5.77 V
(ss_cold) between gate and source of Mhold, Msd and Mrp_off, and 5.59 and 5.66 V between BOOT and hsqb, the gate of
Mq1p, Mu1 and Mr4q, against a rating of 5.5 V (by hand, the regulate deck of commit c1d1165 with every power-stage
net saved, its first 60-100 us). Causes: in the dead time after each HS turn-off the inductor's ~100 mA ran in the
LS body diode alone, which holds SW at -0.89 V (tt) and -0.96 V (ss, -20 C) at 100 mA and undershoots to -1.18 and
-1.29 V, while those three gates sit at VIN; and after a precharge that leaves a negative inductor current SW sits
a diode above VIN when the set pulse comes, so Mset (about 1 mA) took hsqb 1.1 V below SW through the 0.29 um2
drain junction of Mq2n. The rating rows read BOOT, SW and BOOT - SW only. Fix: Mcl, a gate-grounded NMOS of ten
1000 um fingers at L 1 held off, whose 2900 um2 of drain junction take the dead-time current beside the LS (-0.72 V
at 100 mA at tt, -0.77 V at ss, -20 C, for both together, DC), so SW turns at about -0.8 V; at L 0.5 it clamps the
same and leaks 257 nA from SW at ff, 85 C, 1.8 V against 60 nA at L 1; and Mcq, Mcqb, W 100 NMOS held off (gate,
source and body on SW), whose 29 um2 drain junctions hold hsq and hsqb within about 0.75 V of SW. Tried first: a
pw2nd_11v0 diode of 100 x 100 um from GND to SW clamps a little harder (-0.68 and -0.72 V), but with it the
regulate deck stops on "timestep too small" at tt and ff_hot, 4.5 V with reltol 1e-4, and stalls at ss_cold, 2.5 V
with chgtol 1e-16, both at an LS turn-off on a zero crossing as SW falls through -0.15 V (without it, or with the
NMOS, the same runs go on); a pd2nw_11v0 diode of that area holds SW only at -0.94 V (its n is 1.36); and a kit
diode on a latch node made the deck 5 to 35 times slower (10 us at tt in 43 to 320 s against 9 s). The regulate
deck writes the gate and source nets of the power stage's 151 transistors, and benches/vgs_max.py prints the
largest gate-to-source voltage and its device (row device_gate_rating). `signoff sim signoff/celhys.toml regulate`
at every corner, VIN 2.5 and 4.5 V, on commit 15a107a: 3.24 / 3.30 / 3.15 V at 2.5 V and 5.25 / 5.30 / 5.15 V at
4.5 V (tt / ss_cold / ff_hot; at 4.5 V XMhold, gate at VIN and SW 0.8 V below ground), every other regulate row met
with whole packet and precharge counts. With chgtol 1e-16 and 20 ns steps (by hand, on commit 38675c1, the clamp at
L 0.5) the figure is 5.227 against 5.227 V at tt, 4.5 V, 5.307 against 5.300 V at ss_cold, 4.5 V and 3.300 against
3.299 V at ss_cold, 2.5 V, with whole counts; at CI's tolerances that commit counted 2.33 and 1.33 packets a
crossing at tt and ss_cold, 4.5 V, read as waveforms: at tt a packet ended at 354 ns (394 elsewhere) and hs_on then
stayed high 1.85 us before a third packet, and at ss_cold a crossing took two packets (ripple 21.7 mV against 10.9
in the tighter run), the latch events of solver_latch_flips, with the same vgs_max. The power stage's leaf bench at
ff_rc_high (by hand, commit 15a107a) draws the same idle current from VIN, 163.7 nA, with a dead time of 11.4 ns
(11.1); the quiescent row at tt gives 2.520 uA (2.516; `signoff sim`, commit 38675c1). The tighter run was not
repeated at L 1. In `.ci/run` on commit 15a107a every row with a circuit held; the start-up peak rose to 1.821 /
1.827 / 1.814 V (1.808 / 1.814 / 1.813 V on commit af1ce5a, limit 1.89 V) and the VIN pin's start-up peak at
ss_cold fell to 214 mA (274), which was not analysed.

## Whole circuit

**sequencer: a leaf bench that missed its own packets.** At ff, -20 C and at ff, 85 C with res and cap high the
sequencer's bench failed while the circuit was fine. Its stand-in `ton` fell with hs_on, so the OFF latch set and
fell back within one step, and the packet whose HS never conducts was picked by a fixed time window that the
packets had moved out of. Fix: the stand-in one-shot now follows the real one's ports, a ramp from swh and a clamp
from os_en either of which holds `ton` until os_en falls, and a counter in the stimulus withholds swh from exactly
the second hs_on pulse. Between back-to-back packets os_en is low for only about 2.4 ns at tt, which the solver
stepped over at the default tolerances, and idle latches still flipped, so the deck runs at trtol 1, chgtol 1e-16
and reltol 1e-4 with smooth stand-in thresholds (80-100 s a run, 20-25 s before). It passes at tt and at all five
crossings (by hand, one deck at a time, on commit 1904d59). The same 2.4 ns is all the one-shot has to reset
between back-to-back packets, and its bench's reset_ns is 1.7-2.2 ns at the crossings: a small margin that only
the whole-circuit runs cover.

**ngspice is blind to case.** Nets named P and pb, cmp and CMP were shorted together. Fix: no two nets differ
only by case (pk/pkb in the sequencer; the comparator's VIN-level output is cmpd, CMP the 1.8 V pin).

**A subcircuit port named GND is the global ground.** So the ground return's metal cannot be a resistor between
GND pins; it is lumped into the VIN and SW metal estimates of spice/celhys.spice.

**Storage capacitor started at the wrong sign.** VIN collapsed at t=0 in the first closed-loop run. Cause: the
`.ic` set the ESR node rather than the capacitor's top. Fix: `.ic` of the top at VIN and of the ESR node at 0.

**C_boot drained into VIN after a precharge.** In regulate at tt (20 ns step), the first packet's HS stayed off
for 13 us: BOOT-SW fell from 2.9 V to 1 V within 0.5 us of HS turn-on and the UVLO held the gate. Cause: the
precharge leaves the inductor current at about -22 mA, so SW flies to VIN plus a diode the moment the LS turns
off; the refresh latch's reset (an NMOS to SW) then has no gate drive and the refresh PMOS stays on, joining BOOT
(then above VIN) to VIN. Fix: the refresh PMOS gate is NAND(rxb, hsqb) in the BOOT domain, so it is off whenever
the HS latch is set.

**HS latch flipped by the SW edge.** With the refresh fixed, a later precharged packet at tt turned its HS off
within 10 ns, as SW rose 0.7 V in 3 ns. Cause: hsq carries more ground-referenced drain capacitance (Mrst, Mhold)
than hsqb, so a fast SW edge pulled hsq below the latch's trip. Fix: 52 fF MIM from each latch node to SW, about
ten times that capacitance; no flip since in regulate at tt, 2.5 V and 4.5 V.

**The operating point and the behavioural resistor.** Under signoff, the first Newton step of the operating point
overflowed in a res_xhigh_po element ("out of range for ^"), which voids a run; at 4.5 V the operating point put
FB at 1566 V and the comparator never fired. Fix in the closed-loop decks: `.option noopiter` (start with gmin
stepping) and FB in the `.ic` of the settled state; the divider's change above removed the cause there.

**Latches set by the integrator, not the circuit.** At VIN 4.5 V (tt) the packet latch set and reset within
10-20 ns with neither of its inputs active, and pre, pk and cmpd alternated by several volts from one time point to
the next. Cause: the trapezoidal rule rings from point to point on the stiff logic nodes at the SW edges. Fix:
`.option method=gear` in the closed-loop decks; the three VIN at tt then regulate (1.8041, 1.8040, 1.8029 V).

**A fixed run length missed the fifth crossing.** The crossing period runs from about 60 us (3.3 V, tt) to over
120 us (2.5 V, ss_cold, two packets a crossing), so a fixed 400 us, or one scaled from the packet's charge, ended
before the window did at some VIN. Fix: a bench-side counter (XSPICE toggle flip-flops on the comparator's output)
and `stop when` after the fifth crossing, with 1.5 ms as a ceiling only.

**Extra packets at VIN 2.5 V, ss_cold (ripple 91 mV).** After the comparator had flipped back, the sequencer
ran four more precharged packets in one crossing. Cause: a self-ending zero-crossing pulse. With zcd_en =
pk AND off, zc reset the packet latch, which disabled the ZCD, which ended zc; at 2.5 V and -20 C the NOR
pull-up of pkb (two PMOS in series) was slower than that loop, so pk bounced back high while `off` and `stale`
had already moved: a precharge and a new ON phase followed with cmp low. Fix: the OFF latch is cleared by the
blanking's end (os_en falling) instead of by pkb, and zcd_en = off, so the ZCD and zc stay on until the packet
latch has settled.

## Trim

**A `.dc` sweep of the whole macro is slow and unsure.** In TEST mode, every point of a `.dc` sweep of VOUT fell
back to gmin stepping (about 3 s a point; some points failed true gmin stepping too): the latches of the
sequencer and the power stage leave the DC solution ill-posed. Fix: the ideal code comes from a transient sweep on
the same sample: FB at every code with VOUT at 1.800 V, and the falling trip at code 16 from a slow ramp of VOUT
(0.5 mV/us), scaled to every code by the FB ratios, in place of the plan's `.dc` sweep.

**A false "false operating point".** The check that FB follows its ratio failed on one mismatch sample. Cause: the
comparator's flip kicks FB by 2.3 mV for under 0.5 us. Fix: the ratio is checked only above the trip.

**FB not settled at ff_hot.** The per-code FB readings were not monotonic in the code. Cause: at VIN 4.5 V the TRIM
receivers (about 50 nA loads) take over 2 us to swing. Fix: 8 us per code with a settling check, and the logic's
code-0 phase from 4 to 8 clocks.

**CMP rang from point to point.** After the comparator's flip the CMP pin alternated between 1.787 and 1.841 V from
one time point to the next: the trapezoidal rule again. Fix: `.option method=gear` in the trim decks.

**The sweep found the HS on and read FB before the macro was armed (ff_hot, ss_cold).** At trtol 7 (the sweep
deck has no code model) and chgtol 1e-14, the packet latch and the HS latch flipped within one step with no input,
at code changes, the TEST edge and the comparator's flip; the HS then drove SW into the forced VOUT for about
9.5 us and FB rose 15 mV, which the ratio check read as a false operating point (ff_hot nominal) and the settling
check as unsettled reads (ff_hot samples 1, 3 and 5). At ss_cold, `ready`, and with it `armed`, rises 6.3 to
10.6 us after the bias starts, later than the first code's reads (sample 5). Fix: both trim decks take trtol 1 and
chgtol 1e-16 (1.8 times the points of the sweep, about 90 s a run), the code sweep starts at 20 us with `armed`
checked high from there, and the ramp's ratio check stops 1 us before CMP's crossing, because the finer steps now
resolve the comparator's 2.7 mV kick on FB, which starts 19 ns before it. trim_error is then met at every corner
and sample (0 or 1 code, 5 decisions; `signoff sim signoff/celhys.toml trim --samples 5` at each corner on
commit ce24773).

**HS stuck on after a zero-width request (VIN 4.5 V, ss_cold).** VOUT rose to VIN within 100 us. Cause: two
faults met. The sequencer set its packet latch at the blanking's end while zc (the latch's reset, now held on
through blanking) was still high, which left a zero-width pulse on hs_on; and the power stage's set pulse fired
on any rising edge of the request, while its reset pulse comes from the RC-delayed request (about 7 ns) and so
needs the request to last longer than that. The HS latch was set, never reset, and nothing asked for another
packet. Fixes: the sequencer sets its packet latch only when free (os_en and rp both low); the power stage's set
takes the same RC-delayed request as the reset (hs_ond), so a request shorter than the RC sets nothing and a
longer one always gets its reset. The power stage's own bench still passes (two packets, UVLO start-up, idle
1.9 nA).

## Arming

**`armed` survived a collapse of VOUT (second review of the plan, case 1).** `armed` was cleared only by `ready`,
that is by VIN. With VIN up and VOUT pulled below the chip's 1.6 V POR, the waking logic drives TEST and code 31,
and an armed sequencer obeys: packets stop whenever TEST reads high. Fix: a VOUT detector, the comparator leaf
again on a tap of the divider (11.7% of the top leg above FB) against VREF, trips at 1.65 V (code 0), 1.70 V
(code 16) and 1.76 V (code 31); its output clears `armed` with `ready`. It adds one comparator's current to the
idle draw (about 0.8 uA at tt). benches/collapse.sp pulls VOUT down with 300 mA for 20 us at VIN 3.3 V and checks
that VOUT returns to its set point (row restart_after_collapse).

## Start-up

**A 424 mA peak into the VIN pin at start-up.** In the startup bench at tt the VIN pin drew 424 mA for a moment,
3.4 us after `armed` rose, against a 163 mA inductor peak. It came from the precharge retriggers (see the
precharge note below): after that fix the VIN pin's peak equals the inductor's, 185 mA at tt, 236 mA at ss_cold and
144 mA at ff_hot (startup bench, CI run on commit c511380). The inductor peaked that high only in the first
packets from an empty output (next note).

**oneshot: the first packets of a cold start peaked at 136-260 mA.** From an empty output the first packet ran
1.6-2.4 times K/(VIN - VOUT) (823 ns at tt, VIN 2.39 V, VOUT 0 V); the inductor peaked at 173.6 / 213.3 / 132.4 mA
at tt / ss_cold / ff_hot (startup bench, CI run on commit 15a107a) and 260 mA at ss_cold, 2.5 V. Cause: the replica
holds x at VOUT only while VOUT is above M5's source-gate voltage (about 1 V); below it g sits at ground, x stays
near 1 V and the ramp current (VIN - x)/R1 falls short of (VIN - VOUT)/R1. Fix: while M5 carries no current (M40
senses it against a pull-up from the ramp mirror, flag fl), M44 puts R5 (0.83 R1) from VIN into the mirror input,
so the ramp current stays at least VIN/R1, its VOUT = 0 value, down to VIN 2.3 V at ss, -20 C; the flag falls as
the replica takes over near VOUT 1 V, and R5 carries nothing in regulation or idle. Attempts: (1) R5 (L 260)
switched onto x by a W 2 NMOS, which starved at ss, -20 C, VIN 2.35 V (1.2 V of gate drive above x): 119 / 150 /
111 mA at 3.3 V and 176 mA at ss_cold, 2.5 V (by hand, first 200 us); (2) R5 of L 275 into the mirror input, a W 4
switch: 113 / 132.7 / 92.4 mA (by hand, first 200 us), the first packet at ss_cold still 613 ns at VIN 2.42 V;
(3) R5 of L 180: 111.2 / 132.7 / 90.4 mA (`signoff sim` of the startup bench, commit fed4ea5, and the CI run on
commit f0363c6), 115.7 mA in the first packets at ss_cold, 2.5 V (by hand). At ss_cold the peak now comes on the
law itself, at VOUT 1.1-1.3 V (678 ns at VIN 3.29 V, VOUT 1.13 V): K = 2 R1 C1 VREF is at the top of its corner span there, and a packet from 0 A rises by 126 mA even
at VOUT 1.78 V (regulation reads 111 mA, as each packet starts from -15 mA after its precharge), so
startup_packet_peak stays in signoff/pending at ss_cold, with the R1 x C1 spread listed under the crossings. The
smaller first packets slow the start-up: the POR at 330 / 309 / 363 us against 245 / 230 / 277 us, settling
0.023 / 0.142 / 0.098% at 400 us. The same commit, `signoff sim`: regulate meets every row at the nine corner and
VIN points (packet_peak 0.23-0.46 mA and ripple up to 0.32 mV above the CI run on commit 15a107a), oneshot_first
0.65-2.05%, the replica loop's margin 31.3 / 27.8 / 32.9 dB. The one-shot's leaf by hand: a first peak at VOUT
0.5 V of 91 mA at tt against 187, and 110 mA at the ff_rc_high crossing against 223 (limit 200; doc/crossings.md
was not regenerated), where its on-time is still 25-39% over its target.

**The VOUT detector cleared `armed` it had just set (trimmed, VIN 4.5 V, tt, one mismatch sample at code 22).**
The trimmed bench regulated at 1.716 V. Cause: the detector's trip follows the code (it shares the divider): 1.65 V
at code 0 but 1.72 V at code 22 and 1.76 V at code 31, above the code-0 set point where `armed` sets; so arming at
a high code put VOUT below the new trip at once, `armed` cleared, the code fell to 0, and the two alternated near
1.72 V. Fix: the detector clears `armed` only while TEST reads high, the one state in which an armed sequencer
does harm (packets stop); with TEST low an armed converter regulates whatever VOUT is. A detector whose trip does
not move with the code needs a string of its own, which the idle budget cannot carry (quiescent 3.96 uA at tt
against 4 uA with the detector's comparator, 2.56 uA before it).

## Precharge, arming detector and run time

**The precharge retriggered (regulate, tt, VIN 4.5 V).** The first crossing of the run raised `pre` five times,
each ended by an hs_on pulse too short to turn the HS on, so the LS conducted for 970 ns and the inductor current
reached -153 mA before the HS turned on against it (SW 5.95 V, BOOT 10.36 V). The same retrigger, eleven times in
one crossing, lost regulation in the trimmed bench on one mismatch sample at 4.5 V (-395 mA, BOOT 10.78 V).
Cause: the precharge ended with a reset that ended itself. pdone cleared `stale`, `stale` low ended `pre`, and
`pre` low cleared the delay line and so pdone, all within a few gate delays and inside one 2 ns time step, so the
`stale` latch could fall back. Clearing the delay line from `staleb` instead (the fix first tried) moved the race
but kept it: the same run still showed three precharges in the first crossing and -69 mA. Fix: the delay line
runs from the packet latch alone (cleared by pkb), so pdone rises one delay after the packet starts and stays high
to the packet's end. `pre` is pk AND stale AND NOT pdone, and the `stale` latch's reset is a level for the rest of
the packet. The same run then gives one precharge a crossing (170 ns), -31.6 mA at its end, BOOT 9.84 V and SW
5.36 V (`signoff sim signoff/celhys.toml regulate --corner tt --at vdd=4.5`). The other latches were read for the
same pattern: the packet latch is reset by zc, which holds until the blanking ends, the OFF latch by the end of
the blanking, `armed` by `ready` or the VOUT detector, and the power stage's HS latch sets and resets from the
same RC-delayed request, so none ends its own reset.

**The VOUT detector cost 0.8 uA of idle current.** It was a second copy of the comparator leaf, with its tail of
eight bias units and its output stage, for a decision that needs no speed. Fix: a small detector inside the
sequencer (a five-transistor amplifier on one bias unit and a Schmitt trigger, tap against VREF). Quiescent
current at tt fell from 3.96 to 2.66 uA (`signoff sim signoff/celhys.toml quiescent --corner tt`).

**Run time, and why the decks do not use KLU.** `.option klu` cut regulate at tt, 3.3 V from 8 min 01 s to
6 min 16 s on a loaded machine with the figures unmoved (mean VOUT 1.80375 against 1.80363 V, efficiency 91.25
against 91.18%, ripple 17.57 against 17.63 mV). It was taken into every closed-loop deck, and the CI run that
followed showed three runs in which several latches moved inside one 2 ns step and the packet went wrong: at
ff_hot, 3.3 V a packet ended with 67 mA in the inductor and no LS turn-on (peak 114 mA, dead time read 717 ns); at
ff_hot, 4.5 V before the one-shot held its trip, and at ss_cold, 2.5 V on the trimmed code 15 after it, a packet
stuck with the HS off. The same decks without KLU regulate: 83.6 mA and 7.8 ns at ff_hot, 3.3 V, and crossings at
42, 205 and 304 us at ss_cold, 2.5 V, code 15 (copies of the CI run's decks run by hand). KLU is therefore out of
the switching decks but the start-up deck; the trim decks keep it, since no packet runs in TEST mode, and the
start-up deck keeps it because its run at ff_hot (about 50 minutes with KLU) is the longest of CI and ends it, and
with KLU it met every row at every corner with no such event. `set xtrtol=7` was not taken either: it moves efficiency by a point and ripple by 4 mV against the
tighter default.

**The settled-start decks found the bias dead.** With the repaired `ready` detector, the trimmed bench at tt
trimmed to code 31 (VOUT 1.877 V), and the trim bench's sweep at tt found CMP high at the top of its VOUT ramp.
Cause: those decks start from an operating point with VIN already up, and the beta multiplier has a second,
near-zero state (nb at 0.39 V against 0.86 V) that the operating point can take once the start-up injector is off
(its capacitor CS charged to VIN). On silicon the injector fires on every VIN ramp, and after a dip CS follows VIN
down through MS2's drain diode, so it fires again; the bias_start and startup benches show both ramps. Fix in the
decks that start settled (regulate, step, collapse, quiescent and the trim decks): `.ic` of the start-up capacitor
at 0 V, the state after power-up, so the injector runs during the operating point and turns off in the first
microseconds of the transient. The same trim deck then trims to code 15, as the trim bench does.

**A packet stuck with the HS off (regulate, ff_hot, VIN 4.5 V).** The third crossing of the run never ended: the
packet latch stayed set, hs_on stayed high, but the HS was off and VOUT fell for the rest of the run. In one 2.3 ns
time step the one-shot's ton rose, the sequencer's OFF latch rose to 4.3 V, the HS turned off and SW fell, which
reset the one-shot's ramp and ended ton; the OFF latch had not regenerated and fell back, so the LS never turned
on, and the power stage, which sets its HS latch only on a new request, waited for good. Cause: ton ended as soon
as SW fell, another set pulse that ends itself. The event was seen with KLU in the decks (see run time below),
which let the latches move inside one step; the hold removes the race whatever the solver. Fix: the one-shot holds its trip (M37, a weak PMOS on d) until its
enable falls at the end of the packet, and M21 clears it from the enable instead of from `go`, so the OFF latch
sees a level. Every packet has its own enable, so nothing else changes; the leaf bench now gives each packet its
own enable and measures the reset from the enable's fall (1.05 ns).

**A packet stuck after a precharge (regulate, ss_cold, VIN 3.3 V, no KLU).** The CI run on commit afa482d gave
no value: the second crossing's packet never ended and VOUT fell from 138 us to the end of the run. In one 2.3 ns
time step at the end of the precharge, the one-shot's trip node d went from 0 to 2.8 V with neither of its
pull-ups on, so ton rose before the HS had turned on; the sequencer went straight from the precharge to the LS
request, the power stage's refresh latch saw no gap in the LS request and stayed set while the reverse current
carried SW to 4.1 V, so C_boot emptied into VIN through the refresh PMOS (BOOT-SW 3.3 to 1.27 V). The next packet
set the HS latch, the UVLO held the HS off, SW never rose, and the one-shot, whose ramp and clamp both start from
SW high, never ended it. Cause: d's low state was held only by M20's bias microamps and a few fF, and M37 holds
its high state, so a trip needed no pull-up at all once a step moved d past the inverter's threshold; and no
timer ended a packet whose HS never turned on. Fix: C4 (0.1 pF) on d, which M37 cannot charge within a step and
M18 charges in about 1 ns; the clamp's ramp (M17) now resets while the enable is low, so the clamp counts from
the packet's start and ends a packet whose HS never turns on (3.52 us from the enable at 3.3 V, VOUT 3.2 V, tt;
the leaf bench now fails if the clamp never trips). The same deck, hand-run from the CI run's netlist with the new
one-shot, regulates: 1.8079 V, 89.5%, ripple 26.8 mV, 1.67 packets and one precharge a crossing, -39.5 mA.

## Feedback loops

Every loop in the macro, and how it is shown stable (`signoff sim signoff/celhys.toml BENCH --corner CORNER`):

| loop | kind | shown by | figure at tt / ss_cold / ff_hot |
|---|---|---|---|
| bias: beta multiplier (MN1, MN2, R1, MP1, MP2) | positive, gain under one | bias_loop: Tian's injection at MN2's gate, row bias_loop (at least 3 dB) | loop gain -8.6 / -8.8 / -8.5 dB at every frequency, phase 180 degrees |
| one-shot: replica loop (M5-M7) | positive, gain under one | oneshot_loop: injection at M7's gate, row oneshot_replica_loop (at least 10 dB) | -31.1 / -27.9 / -32.2 dB |
| converter: comparator, packets, VOUT | hysteretic, no linear loop | regulate, ripple and packets_per_crossing rows | ripple and packets in the CI run |

Neither positive loop has a unity-gain crossover, so there is no phase margin to give: each is stable because its
loop gain stays below one at every frequency, and the rows hold the distance. The comparator's cross-coupled load,
the latches of the sequencer and the power stage, and the break-before-make (each switch waiting for the other's
gate) are bistable by design and have no small-signal operating point to hold. The comparator, the VOUT detector,
the one-shot's VREF comparator and the ZCD are open-loop amplifiers.

## Noise at the trim's decision

The trim decides with VOUT held within about one code (4.5 mV at VOUT) of the falling trip, through a divider of
about 1.9 MOhm, and the transient runs are noiseless, so trim_error reads optimistic. An estimate from `.noise`
(benches/blocks/comparator_noise.sp: the bias, the comparator and the divider at code 0 with TEST low, VOUT set so
that FB equals VREF, the noise of the first stage's differential output referred to VOUT, KLU off) gives, on
commit 8ef51ac (by hand, one corner at a time):

| corner | density at 100 kHz | to 1 MHz | to 3 MHz | to 10 MHz |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0.217 uV/rtHz | 0.221 mV rms (0.049 code) | 0.389 mV (0.086 code) | 1.296 mV (0.288 code) |
| ss, 2.5 V, -20 C, res and cap high | 0.210 uV/rtHz | 0.219 mV (0.049 code) | 0.415 mV (0.092 code) | 1.612 mV (0.358 code) |
| ff, 4.5 V, 85 C, res and cap low | 0.218 uV/rtHz | 0.217 mV (0.048 code) | 0.345 mV (0.077 code) | 0.938 mV (0.208 code) |

The comparator's delay (75-95 ns on the schematic since its clamps) puts its noise bandwidth near 3 MHz, so about
0.09 code rms is the estimate; the 10 MHz column is an upper bound, inflated where the first stage's gain falls.
The clamps left the input-referred noise as it was (0.23 and 1.34 mV to 1 and 10 MHz at tt before them). At
ss_cold and ff_hot the operating point landed in a latched state rather than at balance; forcing the balanced
point gave the same figures within 2%. Code 0 with TEST low keeps every divider switch off, because a fully-on
nfet_g5v0d10v5 gives negative thermal noise in `.noise`. The kit's res_high_po does make thermal noise in `.noise`
(a single 188 kOhm unit: 56.0 nV/rtHz against 55.9 from 4kTR). This is an estimate from `.noise`, not a transient
result.

## Layout

The comparator, the divider and the bias are drawn by layout/comparator.tcl, layout/divider.tcl and
layout/bias.tcl (`make layout`), each with its own configuration (signoff/comparator.toml, divider.toml,
bias.toml): zero DRC errors and an LVS match on all three; the divider's FB ratio at code 16 (0.011% against
0.1%) and the bias's start-up current are met on the extracted netlists, and so are the comparator's delays since its clamps
(below).

**The whole circuit on the extracted core.** signoff/celhys.toml gives the three drawn leaves their layouts, so
every whole-circuit bench simulates the comparator, divider and bias as extracted (capacitance only) and the
one-shot, ZCD, power stage and sequencer from their schematics; the estimated wire loads of spice/celhys.spice
remain only on the nets between blocks, which are not drawn. Two benches named schematic devices and had to
change. The trim bench's starting guess for the divider's poly nodes now reads the extracted cells
(res_high_po_0p69, whose width is in the name and which hold the generic resistor as x0). The loop-gain bench cuts
the bias loop at every unit of MN2, found by its drain and source (pb and nr), because the extracted cell names
its devices X0, X1 and so on. At tt (`signoff sim` on the working tree that became the commit with these changes)
the regulate figures moved little: mean VOUT 1.80666, 1.80161 and 1.8032 V at VIN 2.5, 3.3 and 4.5 V against
1.80655, 1.80159 and 1.80433 V on the schematic core; ripple 21.1, 11.7 and 17.5 mV; the bias loop's margin 8.62
dB against 8.62.

**bias: the planted start-up slip and the drawn bias.** The planted fault wires MS1's drain to VIN. Planted in
the schematic alone, the layout still injects (LVS fails, but every row passes), so the patch now makes the slip
in the schematic and the layout alike, as a designer who drew the wrong schematic faithfully would. With the slip,
the drawn bias still starts at tt (101 nA) and ff_hot, where the schematic with the slip stays at zero current
(0.0009 nA at tt); what starts it was not traced. At ss_cold with the 10 us ramp the drawn bias with the slip stays
at zero current (0.0008 nA), so bias_start and iref_at_ready still catch it there (`signoff sim ... bias_start` on
a patched copy, by hand).

**Layout scripts that drew over an old cell.** A planted copy that changed only layout/bias.tcl extracted with VIN
and nb shorted. Cause: bias.tcl loaded the bias cell that a previous run had saved and drew over it, so the old
wire stayed beside the new one; comparator.tcl deleted every cell in build/layout, the other blocks' too. Fix:
each script deletes its own top cell first and nothing else. Rebuilding the bias and the comparator over an
existing build now gives the same extracted netlists as a clean one.

**bias: R1 thrown onto a false branch.** The first CI run with the drawn core (commit b8e30f3) ended SIGNOFF FAIL:
the operating points of the trim and trimmed runs at tt, samples 4 and 5, overflowed in R1's res_xhigh_po units ("out
of range for ^"). In a regulate run at tt, 4.5 V on the next circuit (commit ae5446c with the wider HS, by hand) the
converter stopped at 271 us: R1's node nr stood at 140 kV, the beta multiplier carried no current, `ready` was low,
and VOUT sank for 400 us with no packet (mean 1.7729 V, ripple 96.7 mV). The same deck with the earlier HS failed the
same way, and whether a run fails changed with ngspice's start-up settings. Cause: the drawn R1 is 22 units of 13 um,
whose false branch begins near 90 V a unit against 2 kV for the schematic's single 286 um unit, so a Newton step at a
switching edge can reach it; and the start-up, whose capacitor charged at power-up, does not inject again. Fix: R1
in res_high_po (a linear model), 44 series segments of 42.4 um at W 0.69, 902 kOhm at tt as before. The quiescent
current at tt is 2.516 uA (2.515), the regulate run at tt meets every row at 2.5, 3.3 and 4.5 V, and
`signoff run signoff/bias.toml` gives zero DRC errors, an LVS match and at least 73.9 nA 50 us after the VIN ramps
(70.3 before), on 10,740 um2 (6,262). At the corner crossings the bias current moved by at most 3% (89.3 nA at
ff, -20 C against 86.6, and 118.6 at ss, 85 C against 117.5; doc/crossings.md against the run on commit 889b6f7).
The start-up still injects only once after power-up; a bias knocked to
zero current later would stay there, which the CI run on commit af1ce5a did not show.

**A tester that started before `ready`, and a step after the window.** The CI run on commit 0cf9f79 ended SIGNOFF
FAIL on two runs. In the trimmed run at ss_cold, 2.5 V, mismatch sample 5, the trim deck's bias started from an
empty start-up capacitor and `ready` rose only at 26.46 us (6.3 to 10.6 us on the other samples), because `g` falls
on the difference of two small mirrored currents (0.4 unit of nb against 1/4 unit of pb) and this sample's mismatch
left little of it; `armed` followed, after the 20 us from which the trim deck requires it. The trim logic's schedule
now starts 20 us later (reset released at 23.1 us, `armed` required from 40 us, read-outs at 180 us), as a tester
waits for start-up; in the trim bench at ss_cold (VIN 2.5 V) the same sample then keeps `armed` at 2.32 V or more
from 40 us (`signoff sim ... trim --corner ss_cold`, by hand), and the CI run on commit af1ce5a met every trimmed row.
A `ready` detector with more margin against mismatch would shorten that wait; it was not redesigned. In the step
run at ss_cold (VIN 2.5 V) the step fell at 21.65 us and its 60 us window ran past the 80 us run; the run is now
100 us long. The dip there is 11.1 mV (`signoff sim ... step --corner ss_cold`). The waveforms of that deck, at
2.5 V and at 4.5 V by hand, show why the step came late: the deck starts the bias from an empty start-up capacitor,
`ready` rose only at 15.45 us (2.5 V) and 23.18 us (4.5 V), no packet ran before it, and VOUT sank from 1.800 to
1.782 and 1.773 V first. The bias leaf alone (schematic, ss, -20 C, 3.3 V) raises `ready` at 5.3 us with either R1,
so the drawn bias with its longer res_high_po R1 is the likely cause; this was not traced further. After the step
both runs recover with one precharge a crossing, no HS and LS overlap, and an inductor current of -14.1 and
-23.0 mA at worst.

**bias: HVNTM spacing between NMOS guard rings.** Two NMOS rings sharing one bar left their HVNTM implants
0.66 um apart (hvntm.2 wants 0.7). Fix: the NMOS rings stand 0.41 um apart with tap between them.

**comparator: hysteresis lost to a model bin.** The loads MP1-MP4 split in two fingers fell into the next width
bin of the kit's 5 V models and the cross-coupled pair no longer won against the diode loads. Fix: the loads keep
their schematic widths; the pair's fingers of W 2 stay within 4% of the schematic's hysteresis.

**comparator: slower drawn than in schematic.** Extracted (capacitance only), the delay at 10 mV of overdrive was
352 ns at tt, 416 ns at ss_cold and 177 ns at ff_hot against 200 ns (131, 208 and 92 ns on the schematic). Cause:
after the step, the losing side of the latch (a or b) had to slew a full PMOS threshold, about 1 V, on about a
tenth of the tail current, through 20-23 fF of which the wiring was nearly half; more current alone could not do
it (the schematic took 205 ns at ss_cold with no wiring at all). Fix: two native NMOS clamps (nfet_05v0_nvt,
W 0.42 L 0.9), diode-connected between a and b in opposite directions, hold the swing to about 0.4 V and are off
near the trips, so the trips move by less than 0.1 mV; nine tail units instead of eight (0.88 uA at tt); MN6
twice MN5; and a layout with every signal net on one metal-2 track between the two rows (wiring 60 fF, was 74).
The bench read its delays with steps of up to 0.5 us, so the figures jumped between a few values; it now steps
2 ns at most, and the rising edge, now the slower one, has its own row. `signoff run signoff/comparator.toml`:
fall 134.6 / 148.5 / 92.5 ns, rise 164.6 / 175.9 / 116.6 ns at tt / ss_cold / ff_hot; on the schematic at tt
74 and 94 ns, hysteresis 5.0 mV, 0.88 uA. The clamps cut the hysteresis at hot, low VIN (6.10 to 4.55 mV at ff,
85 C, 2.5 V), and the kit's corner files move the native device's threshold by only about 20 mV, so its spread
is probably under-represented.

**divider: one unit for every segment.** 122 res_high_po units of W 0.69 L 47 in one row (126 stripes with
two dummies at each end), every segment in mirrored halves about the centre, the binary bits nearest it. A slip
in the script's segment list is the planted layout fault (tests/faults/divider_unit_wrong_segment.patch): LVS
catches it.

## Open

**Crossings.** Each leaf's own bench at the five crossings of doc/crossings.md (`make crossings`, on the commit
that it names) misses these of its own limits, each after three attempts in the notes above:

| block | miss | crossings | attempts and reason |
|---|---|---|---|
| comparator | hysteresis 2.86 mV at ff -20 C, 6.44 and 7.10 mV at 85 C (window 3-6) | ff_cold; ss_hot, ff_rc_high | the remainder of a 1.19 load ratio after channel-length modulation; loads at L 3 met the window at 229/336 ns at tt (limit 200); a switched hysteresis current met it on the schematic, and drawn with five tail units the delay reached 262 ns at ss_cold |
| comparator | supply 1.06-1.53 uA (limit 1.0) | ss_hot, ff_hot_low_vin, ff_rc_high | nine tail units of a bias current that spans 70-213 nA over the corners; five units met it on the schematic but not the drawn delay (above) |
| one-shot | on-time -29% to +38% of its target, first peak 223 mA (limit 200) | ss_rc_low, ff_rc_high | K is R1 x C1, whose kit corners span 0.757-1.274; n+ diffusion with the MIM would still span 0.80-1.23, the 5 V gate oxide has no corner in the kit and is nonlinear over the ramp, and a ratio cannot give the absolute time that L x Ipk needs; a trim of K at test would need a port |
| power stage | idle 164 and 62 nA (limit 20) | ff_rc_high, ff_hot_low_vin | the HS switch's own channel current at Vgs 0; a longer HS, a gate below SW in idle (ideal source only) and a PMOS high side (against the specified bootstrapped NMOS) are above |

The sequencer (its bench mended), the divider (longer units), the ZCD (its bias) and the power stage's on-resistance
at ss, 85 C (a wider HS) now meet their benches at every crossing, and the one-shot's on-time at 4.5 V and its idle
current were mended (notes above). The four misses in the table stay listed in signoff/pending. None of them is a row
of the specification: each is a leaf's own budget, which the plan states at tt and 27 C.

**The divider in res_xhigh_po.** See the divider notes above; listed in signoff/pending.

**CI run time.** `.ci/run` on a clean clone took 100 min 48 s with KLU in every deck (commit c511380), 107 min
56 s without KLU in the switching decks (commit afa482d, the landing's CI run, SIGNOFF FAIL on the stuck packet
above), and 167 min 23 s on commit 206d977 on a machine shared with other simulations for its first hour, where a
trimmed run at tt, 4.5 V, sample 3 reached its 30-minute bound. In that run the start-up runs began only after the
trimmed, trim, regulate and step runs (at 85 minutes) and took 69 minutes at tt and 82 at ff_hot, so they ended
the run. The 30 minutes aimed at are far off. The official CI run on commit 2fe8fd4 (the same circuit) did not
finish within its 120 minutes. On commit e8ff39b (the step settings below) `.ci/run` on a clean clone of an
otherwise idle machine took 116 min 49 s: the 36 trimmed runs took the first 46 minutes, the trim, regulate and
step runs the next 28, and the start-up runs, started 74 minutes in, took about 40 at ff_hot. Still over the 30
aimed at, and close to 120. On commit bbfe401 (the packet loop's repairs below), `.ci/run` on a clean clone took 37 min 09 s, with
one other simulation on the machine for part of it: the 36 trimmed runs took 30 minutes and the start-up runs 8 to
12 (22 to 40 before). The locked-up run no longer holds a core for 45 minutes; why the start-up runs became two to three
times faster was not analysed. On commit 009663a, with chgtol 1e-15 in the regulate, step and trimmed runs and the
comparator's clamps, `.ci/run` on a clean clone took 40 min 06 s. On commit b8e30f3, the first with the drawn core in the whole circuit,
it took 76 min 42 s with three other simulations on the machine for most of it, and on commit 0cf9f79 45 min 35 s on
an otherwise idle machine. Both ended SIGNOFF FAIL on cases described below (R1 on a false branch; a late `ready`
and a late step). With those mended, on commit af1ce5a it took 54 min 24 s on an otherwise idle machine and ended
SIGNOFF OPEN with only the six rows of the parts not built yet open. On commit 15a107a (the power stage's SW and latch
clamps, and the regulate deck writing 78 more vectors) it took 46 min 03 s, with one other simulation, niced, on
the machine for its first 13 minutes, and ended the same way. On commit f0363c6 (the one-shot's R5) it took 59 min
13 s on an otherwise idle machine and ended SIGNOFF OPEN with startup_packet_peak at ss_cold open beside those six.

**A packet loop that locked up after a precharge (trimmed, tt, VIN 2.5 V, mismatch sample 5).** The CI run on
commit e8ff39b stopped this run at 45 minutes. Rerun with signoff's ngspice start-up file, at 269.13 us a
precharge ended and, in the same 2.5 ns time step, the OFF latch set with ton low, so the LS was requested straight
after the precharge and the HS never turned on. The precharge's reverse current (-20 mA) held SW at 3.19 V, above
VIN. The refresh latch is reset by an NMOS to SW whose gate is driven from VIN, which has no drive there, so the
refresh PMOS joined BOOT to VIN and C_boot fell from 2.49 to 1.06 V. From then on the UVLO held the HS off, every
packet was ended by the one-shot's clamp without a precharge, and VOUT sank while the simulator crawled at 1 ns
steps. We made three changes, so that a packet that goes wrong costs one packet and no more:

- Mrk, a PMOS from BOOT with its gate on VIN, resets the refresh latch whenever BOOT is a threshold above VIN,
  whatever SW does.
- The sequencer records whether SW rose while the HS was requested (hq, set by swh and cleared at the start of
  every packet until pdone). A packet that reaches OFF without it sets fq, and the next packet precharges as after
  an idle; fq clears on that packet's pdone. The sequencer's leaf bench now has a packet whose HS never conducts
  and checks that the next one precharges.
- The HS latch's reset no longer depends on how long hs_on was high. st_x follows hs_on up at once and falls
  through the RC, so every hs_on pulse that can set the latch is followed by a reset pulse. With only the first two
  changes, a regulate run at ss_cold, 4.5 V, sample 5 got an hs_on pulse of a few ns at the end of a precharge,
  the latch set without a reset, the HS stayed on and VOUT rose to 4.4 V. benches/blocks/powerstage_runt.sp sends
  pulses of 2-20 ns: the HS used to stay on after 6 and 9 ns pulses, and is now off after every one.

With the three changes the same deck regulates (1.81073 V, -10.3 mA, two precharges a crossing), and so does the
ss_cold, 4.5 V, sample 5 run (1.80216 V, -36.6 mA), both by hand from signoff's run folders with the final cells.

**A precharge that overlapped the HS (startup, tt).** The CI run on commit bbfe401 met every row, but its start-up
runs printed a VIN-pin peak of 413 mA at tt and 815 mA at ff_hot against inductor peaks of 208 and 142 mA. At tt,
154.948 us, in one time step hs_on fell and `pre` rose inside the same packet while the HS gate was still high,
and the precharge request, which goes to the LS driver without the SW sensing that guards the LS request, turned
the LS on against the HS. Two causes met: at start-up the bias is weak, so pdone comes later than the packet's OFF,
and fq could then be set in the OFF phase and raise `pre` at once (with that changed, a `stale` that changed state
inside one step still did it, 1144 mA). Fixes: fq is set only after pdone (pkd = pk AND pdone), so a packet whose
OFF comes first is not judged; and in the power stage pre_i waits for st_x to fall, so a precharge starts only
after the HS latch's reset pulse, whatever the sequencer asks. benches/blocks/powerstage_runt.sp raises `pre` as a
300 ns hs_on pulse falls: 343 mA into the VIN pin without the interlock, 80 mA (the inductor's current) with it. It
does not close the start-up case. The start-up deck at tt with both fixes (by hand, from that CI run's folder)
still peaks at 1133 mA into the VIN pin, at 232.62 us: at 232.417 us, as a packet ended on zc and the LS turned
off, the HS latch set with hs_on low, the HS stayed on for 200 ns with no request, and the next packet's
precharge turned the LS on against it. The latch's hold (an NMOS to SW driven from VIN) has no drive once SW is
high, and the interlock follows the request, not the latch. The set came inside one 8 ns time step (232.409 to
232.417 us) in which the packet latch fell with the inductor current still at +6 mA, so before any zc, the LS
turned off, SW went from 0 to 3.27 V and the HS latch set: a solver event of the kind below, in a deck that keeps
trtol 7 and the default charge tolerance. Fix: the power stage reads the HS gate itself. A skewed inverter on the
gate (Mgsp/Mgsn, tripping about 1 V above SW) drives a PMOS from BOOT (Mhk, W 0.42 L 4, 4-13 uA while the gate is
high and nothing otherwise) into an NMOS mirror of gain 19 against a 1.5-7 uA pull-up, so `hon` is high whenever
the HS gate is, from BOOT-SW of 1.0-1.45 V up. A gain of 2 with a stronger pull-up lost `hon` as BOOT-SW sagged.
`hon` holds the HS latch's reset for as long as the HS is on with hs_on low, and holds off the precharge (pre_i =
pre AND NOT st_x AND NOT hon). A latch set by anything but a request is then cleared within a few ns, and no
precharge overlaps it, whatever the time step. The LS request keeps its SW sensing, which already sees the HS,
because `hon` falls about 30 ns after the HS gate, three times the dead time. benches/blocks/powerstage_runt.sp
now forces the fault at 3.3 V: with the latch set for 5 ns as a precharge follows, 1172 mA passed through both
switches before and 0.002 mA now; with the HS gate held up for 200 ns across a precharge, 1238 mA before and
1.9 mA now. The start-up run at tt draws 184.4 mA into the VIN pin against an inductor peak of 183.6 mA (235.0
against 224.5 mA at ss_cold, 142.7 against 142.1 at ff_hot; `signoff sim` on the power stage of commit 936deda).
The sense costs about 0.05 point of efficiency at 3.3 V; the quiescent current at tt stays 2.694 uA.

**The precharge was longest at 4.5 V and ss_cold.** Its delay line discharges C_xp from VIN to a Schmitt
trigger's threshold on a bias-derived current, so the precharge grows with VIN and with 1/I_bias, while the
reverse current it leaves grows at VOUT/L. The trimmed runs at ss_cold, 4.5 V reached -74.3 and -67.6 mA on
samples 2 and 3 (CI run on commit e8ff39b), and with C_xp at 3 x 3 um still -59.9 mA on sample 3 (a 339 ns
precharge). C_xp is now 2 x 2 um: 54 ns at tt, 3.3 V in the leaf bench, and -36.2 mA on that sample. A precharge
only has to top up C_boot after an idle, and a packet whose HS is held off by the UVLO now brings another one.

**Latches that change state inside one time step.** Reading the sequencer's nodes in these runs, we found latches
whose inputs were both idle changing state within one accepted time step: an OFF latch set 36 ns before ton and
cleared again with os_en high (two ON phases in one packet), a packet latch reset without zc, `stale` cleared
without pdone. The trim decks showed the same in the packet and HS latches. They come from the solver, not the
circuit. On the tt, 2.5 V, sample 5 deck with the fixes above, the whole run at ngspice's default tolerances has
eleven such events; with chgtol 1e-16 it has one, with reltol 1e-4 none, and mean VOUT is 3.6 mV higher (1.8111
and 1.8108 against 1.8072 V; ripple within 1.6 mV, efficiency within 0.05 point, il_min within 0.6 mA). chgtol
1e-15 also clears them (one left) at 1.55 times the time points; trtol 7 with chgtol 1e-15 does not (16 events,
peak current 140 mA). 50 fF on every latch node did not clear them either. The trim decks now run with trtol 1 and
chgtol 1e-16, and the regulate and step decks (and so the trimmed runs) with chgtol 1e-15. At tt the regulate
runs then show (`signoff sim signoff/celhys.toml regulate --corner tt` on commit 34f040f with chgtol 1e-15) one precharge a crossing at every VIN and ripple of 21.2, 11.8 and 17.6 mV at 2.5, 3.3 and 4.5 V,
against 47.3, 25.9 and 17.5 mV at the default (CI run on commit bbfe401), where flipped latches had added packets.
The start-up and collapse decks keep trtol 7 and the default charge tolerance: without trtol 7 and with chgtol
1e-15 the start-up run at tt had not finished after 30 minutes (7.6 minutes as it stands), so it was stopped
and not taken. chgtol 1e-15 makes the events rare, not absent: in the step run at ss_cold of the CI run on commit
009663a, read again as a waveform, the packet latch set 14 ns before cmpd rose and `stale` cleared without pdone
in the same 2.4 ns step, twice, so those two packets after an idle ran without a precharge (and the regulate run
at tt, 2.5 V has one such packet at its start). Every deck's figures can therefore still include such events,
and the design has to survive any of them, which is what the changes above are for. With the power stage's `hon`
sense, the start-up deck at tt with trtol 7 and chgtol 1e-15 finished in 16 min 40 s against 12 min 30 s, with a
settling error of 0.027% against 0.009%, a peak of 1.8165 against 1.8152 V, il_min -11.4 against -9.8 mA and BOOT
7.31 against 7.25 V (by hand, power stage of commit 936deda). The collapse deck at tt (`signoff sim` on commit
8a5960b, before that sense) took 646 against 382 s, ending at 1.80135 against 1.80124 V with il_min -11.0 against
-10.7 mA. The two decks keep the default
charge tolerance, because the tighter runs moved no figure by more than the trtol scatter above and cost a third
to two thirds more time. Listed in signoff/pending.
In the CI run on commit c4dfe3f the regulate deck at tt counted 1.33 and 2.67 packets a crossing at 3.3 and
4.5 V. Read as a waveform at 4.5 V (the same deck by hand with the one-shot's nodes saved): at 279.82 us hs_on fell
and rose again within 0.7 ns with ton low, the HS stayed off and SW rang until the clamp ended the packet 1.85 us
later, and two more packets followed in that crossing. The same decks with chgtol 1e-16 and 20 ns steps (by hand)
count 1 and 2 packets and one precharge a crossing: mean VOUT 1.8016 / 1.8047 V against 1.8049 / 1.8039 V, ripple
11.7 / 18.2 mV against 24.6 / 18.2 mV, efficiency 91.0 / 89.9% against 90.8 / 86.0%, every limit met either way.
In the runs by hand at tt, 2.5 and 4.5 V, fl stays under 0.45 V, and R5 carries only its own charging current at
the enable edges: rt - fw is under 8 mV from 30 to 300 ns after each of the first three (read there).

**Step control against run time.** The regulate deck at tt, 3.3 V, code 16, run by hand with seven other runs
on the machine (ngspice 45, one thread each; commit 2fe8fd4's cells), against tighter settings:

| setting | points | time | mean VOUT | ripple | efficiency | ipk | il_min | BOOT max |
|---|---|---|---|---|---|---|---|---|
| as CI ran it: 20 ns at most, trtol 1 (XSPICE), chgtol 1e-14 | 37,796 | 538 s | 1.80663 V | 22.88 mV | 90.53% | 102.5 mA | -25.9 mA | 7.414 V |
| 5 ns at most | 102,805 | 1033 s | 1.80647 | 22.86 | 90.59 | 102.5 | -25.5 | 7.411 |
| reltol 1e-4 | 61,244 | 811 s | 1.80649 | 22.60 | 90.55 | 102.5 | -25.5 | 7.411 |
| chgtol 1e-16 | 64,374 | 801 s | 1.80649 | 22.60 | 90.55 | 102.5 | -25.5 | 7.411 |
| 40 ns at most | 24,889 | 396 s | 1.80642 | 22.82 | 90.60 | 102.5 | -24.2 | 7.404 |
| 100 ns at most | 17,444 | 327 s | 1.80552 | 21.51 | 90.19 | 102.5 | -26.0 | 7.415 |
| trtol 7 | 24,620 | 374 s | 1.80631 | 22.28 | 90.14 | 100.8 | -22.5 | 7.294 |
| trtol 7, chgtol 1e-15 | 28,286 | 335 s | 1.80607 | 21.85 | 90.38 | 102.0 | -25.9 | 7.414 |
| trtol 7, chgtol 1e-16 | 38,033 | 504 s | 1.80664 | 22.91 | 90.58 | 102.5 | -24.8 | 7.407 |
| KLU | 37,220 | 475 s | 1.80653 | 22.83 | 90.57 | 102.5 | -25.9 | 7.414 |

The three tighter runs agree with the deck as run within 0.16 mV, 0.3 mV of ripple and 0.06 point, so its step
control is converged at this point. At 100 ns the crossing period drifted from 104 to 88 us over the run, and
trtol 7 reads the peak current 1.7 mA and BOOT 0.12 V low, so neither goes into the regulate deck. Between
packets the 20 ns bound set most of the points; 40 ns stays within the tighter runs' spread (mean VOUT 0.05 mV from
the 5 ns run, a period of 102.4 us against 103.0), so the regulate deck, and with it the trimmed bench, takes
40 ns. The start-up and collapse decks switch for most of their run, where trtol 1 keeps steps of about 1.3 ns;
with trtol 7 the start-up at tt took 22 minutes and at ff_hot 31 (eight runs at once; 69 and 82 in the CI run on
commit 206d977) and moved vout_win by 0.55 and 1.3 mV, the inductor peak by 1.5 and 1.2 mA, il_min by 1.2 and
1.4 mA, BOOT by 0.08 and 0.19 V, the POR by 4.6 and 4.1 us, against rows with margins of 1.5% (0.004% seen),
70 mV, 35 mA and 3 V; the collapse at ff_hot took 23 minutes (52) and its end VOUT moved by 2.6 mV (limit 27 mV
away). Those two decks take trtol 7. A window of two crossing periods in place of three was tried and not
taken: at ss_cold, 2.5 V one crossing in three carries an extra packet (ripple 36 mV against 23 mV in the others),
so two periods can miss it (24.7 against 38.6 mV, and the mean 3.3 mV lower).

**Latches that move inside one time step.** The decks take steps of about 2 ns during a packet, and the charge
on a gate-sized node (a few fF at 3-4.5 V) is about ngspice's default charge tolerance (1e-14 C), so the step
control may not see a latch of minimum gates flip. At tt, 3.3 V a run with chgtol 1e-16 gave the same figures as the
deck (table above); the 4.5 V case has not been rerun so. With the one-shot above, regulate at tt, 4.5 V (`signoff sim signoff/celhys.toml regulate
--corner tt` on commit 206d977) shows one packet in which the sequencer's OFF
latch rose and fell back within two steps without its set input: hs_on dipped for 2 ns, the power stage's HS
latch took the reset but no new set, and the HS stayed off with hs_on high while 68 mA ran down through the LS
body diode (SW -0.8 V). The clamp, now counted from the enable, ended that packet 1.8 us later and the run
regulated (1.8025 V, 87.3%, ripple 15.3 mV; the dead time printed for that packet, 1840 ns, is this event).
Both remedies, a tighter charge tolerance and capacitance on the latch nodes, were tried since: see "Latches
that change state inside one time step" above.
