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
  range with no current sensor in the power path.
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
sequencer); the top level is hand-written SPICE, spice/celhys.spice, with estimated metal resistance on the power
nets and estimated wire capacitance on the small nets. The trim logic is rtl/trim_fsm.sv, run inside ngspice
through d_cosim. Design notes, with each design failure met and its fix, are in doc/design-notes.md; the design
review's findings and where they stand are in doc/design_review.rst.

## Results

Figures on the schematic netlists (the seven xschem leaves, spice/celhys.spice with estimated metal and wire
loads), from `signoff run signoff/celhys.toml` in `.ci/run` on a clean clone of commit 009663a (2026-12-24,
40 min 06 s for the whole of `.ci/run`). Every value of that run is in doc/corners.md, generated from its
spec/values.csv by benches/record.py. The run ended SIGNOFF OPEN: every row that has a circuit is met at every
corner and sample, and what failed (the six rows of the model, the trim logic's own benches and its flow) is in
signoff/pending. The drawn comparator, divider and bias are judged on their extracted netlists in their own
configurations (below); the whole circuit does not use them yet.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_typ / function: mean VOUT, 1 mA, 3.3 V | 1.773-1.827 V | 1.8016 | 1.8039 | 1.8023 |
| vout_trimmed, 1 mA, 2.5 and 4.5 V, nominal sample | 1.773-1.827 V | 1.7994-1.8019 | 1.7998-1.8074 | 1.7971-1.7973 |
| vout_trimmed_mismatch, five samples | 1.773-1.827 V | 1.7917-1.8157 | 1.7920-1.8162 | 1.7916-1.8113 |
| ripple, 1 mA, 2.5 and 4.5 V | <= 50 mV | 21.2 | 29.2 | 18.1 |
| efficiency, 1 mA, 3.3 V | >= 75% | 90.9 | 90.3 | 91.4 |
| quiescent, 3.3 V, VOUT 1.85 V | <= 4 uA | 2.69 | - | - |
| dip, 0.1 to 5 mA | <= 80 mV | 20.0 | 19.9 | 12.8 |
| startup_settle / startup_peak | <= 1.5% / <= 1.89 V | 0.013% / 1.809 V | 0.009% / 1.811 V | 0.014% / 1.811 V |
| boot_node_rating (BOOT) | <= 10.5 V | 9.72 | 9.83 | 9.56 |
| trim_error / trim_decisions (nominal sample) | <= 1 code / <= 6 | 1 / 5 | 0 / 5 | 1 / 5 |
| packet_peak (project row) | 75-125 mA | 92-101 | 104-106 | 75-83 |
| restart_after_collapse (project row) | 1.773-1.827 V | 1.8016 | 1.8032 | 1.8040 |

The start-up and collapse decks run at ngspice's default charge tolerance, at which a latch can change state inside
one time step (doc/design-notes.md, "Latches that change state inside one time step"), and the start-up run at tt
draws 1133 mA into the VIN pin for a few ns where the HS latch set with no request and a precharge turned the LS
on against it; both are listed in signoff/pending.

## Drawn blocks

| block | area | DRC | LVS | its row on the extracted netlist |
|---|---|---|---|---|
| comparator | 688 um2 | 0 errors | match | delay at 10 mV overdrive, falling / rising: 134.6 / 164.6 ns at tt, 148.5 / 175.9 ns at ss_cold, 92.5 / 116.6 ns at ff_hot, limit 200 ns: met |
| divider | 10948 um2 | 0 errors | match | FB ratio at code 16 within 0.1% of 2/3: met |
| bias | 6262 um2 | 0 errors | match | current 50 us after a 10 us and a 1 ms VIN ramp, at least 20 nA: met |

From `signoff run signoff/BLOCK.toml` in the same `.ci/run` on commit 009663a. Pictures (`make layout`): doc/comparator-layout.png,
doc/divider-layout.png, doc/bias-layout.png.

## Use

Two commands, from the project's root:

    make sim-typ     # the whole converter at tt, VIN 3.3 V, 1 mA: prints mean VOUT, ripple and efficiency
    make test        # what CI runs: netlists, logic, measurement tests, then signoff run on signoff/*.toml

More targets: `make trim CORNER=ss TEMP=-20 SEED=3` (the production trim on transistors: code and residual error;
an unknown corner fails and lists the corners), `make corners` (every bench at every corner), `make mc` (the trim
on five fixed mismatch seeds at each corner), `make blocks` (each leaf's own bench at tt), `make layout` (the drawn
comparator, divider and bias: GDS into build/layout, their pictures into doc/).

Tools: ngspice 45 (with XSPICE and d_cosim), xschem, Magic, Icarus Verilog (iverilog, and ivlng for d_cosim),
Python 3 with numpy, KLayout's Python module (for `make layout`'s pictures, through $PYTHON_EXE), GNU make, and `signoff`, the sign-off command installed on the design machine (`signoff help`). The
SKY130 kit sky130A must be under $PDK_ROOT. `.ci/run` installs what it can from the distribution and runs
`make test`.

## Sign-off

`signoff run signoff/celhys.toml` judges every row of the specification at every corner. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, each with its figure or reason: rows not met yet, and parts of the specification not built yet.
SIGNOFF FAIL means a failure that is not listed.
