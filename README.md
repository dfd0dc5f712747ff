# Celhys

Celhys is a hysteretic (pulse-frequency) buck converter macro on SKY130. It takes a harvester's storage capacitor
at 2.5 to 4.5 V down to a trimmed 1.800 V rail for a sensor node's radio, from -20 to 85 C, and idles at a few
microamps. Each packet is one triangle of inductor current with a peak near 100 mA; the loop fires packets while
VOUT is below its threshold and sleeps otherwise. The control runs on 5 V devices from VIN, so the converter
cold-starts from VIN alone, with an on-chip bootstrapped NMOS high side.

## What sets it apart

- **Constant peak current at any VIN.** The one-shot sets the on-time to K/(VIN - VOUT) with K = L x Ipk near
  1.0 uV.s: a current (VIN - VOUT)/R1 into a MIM capacitor, started when SW is sensed high and ended by a
  comparator against VREF, so only R1 x C1 sets K. Every packet then carries about the same peak current from 2.5
  to 4.5 V (row packet_peak, figures under Results), so ripple and efficiency hold across the storage capacitor's
  range with no current sensor in the power path. Below about 1 V of VOUT, where the replica that holds R1's lower
  end at VOUT runs out of headroom, a second resistor joins the ramp current, so the first packets of a cold start
  no longer run long (row startup_packet_peak); until the replica takes over near 1 V of VOUT the packets are
  smaller than in regulation, which lengthens the start-up.
- **Packet-only power for the fast blocks.** The one-shot and the zero-current comparator draw current only inside
  a packet (enabled with it, each with a local fast bias); in idle only the bias, the comparator, the divider and
  the receivers draw, whatever the load.

## Block diagram

```
 VIN (2.5-4.5 V) ---+-------------+----------------+----------------------------+
                    |             |                |                            |
                 +------+ nb   +-----------+ hs_on          +---------------------+  SW  10 uH, 1.57 Ohm
                 | bias |----->| sequencer |--------------->| powerstage          |--o--/\/\/--+-- VOUT
                 +------+ready |  VIN-     | ls_on, pre     | shifter, HS/LS      |  |         |
                              |  domain   |--------------->| drivers, C_boot,    |  +-[AR]----+   4.7 uF
 VREF --->+------------+ cmpd |  logic,   | ar_on          | refresh, anti-ring  |   (anti-ring) 20 mOhm
 (1.2 V)  | comparator |----->|  armed    |--------------->| HS + LS g5v0d10v5   |            |
 FB ----->+------------+      |  latch,   | os_en  +---------+ ton   (swh: SW high)          |
   ^                          |  TEST and |------->| oneshot |-----> sequencer <- VIN, VOUT, VREF
 +---------+ code (gated)     |  TRIM     | zcd_en +-----+   zc                               |
 | divider |<-----------------|  receivers|------->| zcd |-----> sequencer     <- SW        |
 +---------+ tap ------------>|  VOUT det.|        +-----+                                  |
                              +-----------+                                                 |
   ^ VOUT ------------------------------------------------------------------------------------+
 TRIM[4:0], TEST (1.8 V logic) -> sequencer;  sequencer -> CMP (1.8 V logic, supplied from VOUT)
```

The seven leaves are xschem schematics in xschem/ (bias, comparator, divider, oneshot, zcd, powerstage,
sequencer); the comparator, divider and bias are also drawn (layout/, Magic Tcl), and the whole circuit runs on
their extracted netlists. The top level is hand-written SPICE, spice/celhys.spice, with estimated metal
resistance on the power nets and estimated wire capacitance on the nets between blocks. The trim logic is rtl/trim_fsm.sv, run inside ngspice
through d_cosim. Design notes, with each design failure met and its fix, are in doc/design-notes.md; the design
review's findings and where they stand are in doc/design_review.rst.

## Results

Figures from `signoff run signoff/celhys.toml` in `.ci/run` on a clean clone of commit f0363c6 (2026-12-25,
59 min 13 s for the whole of `.ci/run`). The comparator, divider and bias run from their extracted netlists
(capacitance only); the one-shot, ZCD, power stage and sequencer from their schematics, with spice/celhys.spice's
estimated metal and wire loads. Every value of that run is in doc/corners.md, generated from its spec/values.csv by
benches/record.py. The run ended SIGNOFF OPEN: what failed is in signoff/pending: the six rows of the model, the
trim logic's own benches and its flow, which are not built yet, and startup_packet_peak at ss_cold; every other
row is met at every corner and sample.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typ / function: mean VOUT, 1 mA, 3.3 V | 1.773-1.827 V | 1.8049 | 1.8050 | 1.8034 |
| vout_trimmed, 1 mA, 2.5 and 4.5 V, nominal sample | 1.773-1.827 V | 1.7998-1.8021 | 1.7972-1.8078 | 1.7980-1.7986 |
| vout_trimmed_mismatch, five samples | 1.773-1.827 V | 1.7914-1.8045 | 1.7919-1.8111 | 1.7938-1.8005 |
| ripple, 1 mA, 2.5 and 4.5 V | <= 50 mV | 22.1 | 31.8 | 19.3 |
| efficiency, 1 mA, 3.3 V | >= 75% | 90.8 | 90.1 | 91.5 |
| quiescent, 3.3 V, VOUT 1.85 V | <= 4 uA | 2.52 | - | - |
| dip, 0.1 to 5 mA | <= 80 mV | 9.9 | 11.6 | 17.1 |
| startup_settle / startup_peak | <= 1.5% / <= 1.89 V | 0.023% / 1.819 V | 0.142% / 1.822 V | 0.098% / 1.813 V |
| boot_node_rating (BOOT) | <= 10.5 V | 9.69 | 9.79 | 9.53 |
| device_gate_rating, largest gate to source in the power stage, 2.5 and 4.5 V | <= 5.5 V | 5.25 | 5.30 | 5.15 |
| trim_error / trim_decisions (nominal sample) | <= 1 code / <= 6 | 1 / 5 | 0 / 5 | 1 / 5 |
| packet_peak (project row) | 75-125 mA | 93-106 | 107-111 | 77-86 |
| vin_pin_startup (project row), VIN-pin peak at start-up | <= 300 mA | 122 | 135 | 95 |
| startup_packet_peak (project row), inductor peak at start-up, 3.3 V | <= 125 mA | 111.2 | 132.7 (missed) | 90.4 |
| restart_after_collapse (project row) | 1.773-1.827 V | 1.8015 | 1.8064 | 1.8051 |

trim_error counts codes from the one whose falling trip in test mode is nearest the forced 1.800 V; the regulated
mean is held by vout_trimmed.

The start-up figures (startup_settle, startup_peak and the start-up project rows) hold with 1 mA drawn by a sink
with 100 mV of headroom: the full 1 mA above 0.1 V of VOUT, falling to none at 0 V. A sink that keeps drawing its 1
mA at 0 V and below (an ideal current source) pulls VOUT to -16 mV before the first packet and delays the start-up,
but by less than the row's margin: at ff_hot VOUT enters its 1.5% band at 386.9 us against 385.5 us, and
startup_settle reads 0.31% against 0.098% (`signoff sim` of the startup bench with that sink in place of its own,
by hand on commit 0e03b66; the band times read from the waveforms). No other load was run at start-up.

The regulate run at tt, 3.3 V in that CI run carries a solver latch event (solver_latch_flips in signoff/pending):
1.33 packets a crossing. With chgtol 1e-16 and 20 ns steps (by hand, commit c4dfe3f) it counts one packet a
crossing, with mean VOUT 1.8016 V and efficiency 91.0%.

At start-up the VIN pin peaks at 95-135 mA (row vin_pin_startup): the power stage reads the HS gate itself, so no
precharge can overlap an HS that is on (doc/design-notes.md). The inductor and switches must carry 133 mA at
start-up: row startup_packet_peak (a project row, 125 mA, the top of packet_peak's window) stands in
signoff/pending for ss_cold, where R1 x C1 is at the top of its corner span, so that a packet starting from 0 A
rises above 125 mA; in regulation each packet starts from the precharge's negative current and peaks at 111 mA
there (row packet_peak). The leaf benches at the corner crossings are in doc/crossings.md; four leaf budgets
missed there, none of them a row of the specification, are listed in signoff/pending with three attempts each.

## Drawn blocks

| block | area | DRC | LVS | its row on the extracted netlist |
|---|---|---|---|---|
| comparator | 688 um2 | 0 errors | match | delay at 10 mV overdrive, falling / rising: 132.5 / 161.8 ns at tt, 138.6 / 164.5 ns at ss_cold, 94.5 / 120.4 ns at ff_hot, limit 200 ns: met |
| divider | 12489 um2 | 0 errors | match | FB ratio at code 16 within 0.1% of 2/3: met |
| bias | 10740 um2 | 0 errors | match | current 50 us after a 10 us and a 1 ms VIN ramp, at least 20 nA: met (73.9 nA at worst) |

From `signoff run signoff/BLOCK.toml` in the same `.ci/run` on commit af1ce5a. Pictures (`make layout`):
doc/comparator-layout.png, doc/divider-layout.png, doc/bias-layout.png.

## Use

Two commands, from the project's root:

    make sim-typ     # the whole converter at tt, VIN 3.3 V, 1 mA: prints mean VOUT, ripple and efficiency
    make test        # what CI runs: netlists, logic, measurement tests, then signoff run on signoff/*.toml

More targets: `make trim CORNER=ss TEMP=-20 SEED=3` (the production trim on transistors: code and residual error;
an unknown corner fails and lists the corners), `make corners` (every bench at every corner), `make mc` (the trim
on five fixed mismatch seeds at each corner), `make blocks` (each leaf's own bench at tt), `make layout` (the drawn
comparator, divider and bias: GDS into build/layout, their pictures into doc/).

The figures under Results hold with the storage capacitor (10 uF with 0.1 Ohm ESR, fed through 1 Ohm) straight at
the VIN pin, as every bench of the whole circuit has it. The macro has no decoupling of its own on VIN, so any
series inductance between the storage capacitor and the pin needs a decoupling capacitor at the pin.

Tools: ngspice 45 (with XSPICE and d_cosim), xschem, Magic, Icarus Verilog (iverilog, and ivlng for d_cosim),
Python 3 with numpy, KLayout's Python module (for `make layout`'s pictures, through $PYTHON_EXE), GNU make, and `signoff`, the sign-off command installed on the design machine (`signoff help`). The
SKY130 kit sky130A must be under $PDK_ROOT. `.ci/run` installs what it can from the distribution and runs
`make test`.

## Sign-off

`signoff run signoff/celhys.toml` judges every row of the specification at every corner. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, each with its figure or reason: rows not met yet, and parts of the specification not built yet.
SIGNOFF FAIL means a failure that is not listed.
