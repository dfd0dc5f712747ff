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
loads), from `signoff run signoff/celhys.toml` in `.ci/run` on a clean clone of commit 0a67875 (2026-12-22).
Worst over the corner's VIN where a row names two. The full table is build/signoff/celhys/spec/table.md after a
run; what is open is in signoff/pending. That run ended SIGNOFF FAIL: besides the phase-3 rows it found the
trim and trimmed rows below unmet or without a value; they were then entered in signoff/pending, and the run has
not been repeated since. It took 62 minutes.

| row | limit | tt | ss_cold (2.5 V, -20 C) | ff_hot (4.5 V, 85 C) |
|---|---|---|---|---|
| function_typ / function: mean VOUT, 1 mA, 3.3 V | 1.773-1.827 V | 1.8036 | 1.8009 | 1.8007 |
| ripple, 1 mA, 2.5 and 4.5 V | <= 50 mV | 17.7 | 46.0 | 19.0 |
| efficiency, 1 mA, 3.3 V | >= 75% | 90.9 | 88.6 | 92.1 |
| boot_gate_rating (BOOT-SW) | <= 5.5 V | 4.54 | 4.54 | 4.53 |
| boot_node_rating (BOOT) | <= 10.5 V | 10.36 | 10.04 | 9.65 |
| sw_node_rating (SW) | <= 10.5 V | 5.95 | 5.57 | 5.16 |
| quiescent, 3.3 V, VOUT 1.85 V | <= 4 uA | 3.96 | - | - |
| dip, 0.1 to 5 mA | <= 80 mV | 17.0 | 12.0 | 12.5 |
| bias_start: iref 50 us after a 10 us / 1 ms ramp | >= 20 nA | 100.9 | 70.3 | 212.6 |
| trim_error / trim_decisions (nominal sample) | <= 1 code / <= 6 | unsettled sweep (pending) | 0 / 5 | see pending |
| vout_trimmed, 1 mA, 2.5 and 4.5 V | 1.773-1.827 V | see pending | see pending | 1.7957 |
| startup_settle / startup_peak | <= 1.5% / <= 1.89 V | 0.016% / 1.811 V | 0.55% / 1.825 V | 0.21% / 1.808 V |
| restart_after_collapse (project row) | 1.773-1.827 V | 1.8039 | 1.8000 | 1.8006 |

Diagnostics of the same run (regulate): peak inductor current 90 mA at tt 3.3 V (81 mA at 2.5 V, 93 mA at
4.5 V), 63-66 mA at ff_hot, 90-125 mA at ss_cold; dead time 7.5-11.7 ns gate to gate; 1 to 4 packets a
crossing. The trim places the mean 6.5-6.7 mV (the TEST offset) above the falling trip.

## Use

Two commands, from the project's root:

    make sim-typ     # the whole converter at tt, VIN 3.3 V, 1 mA: prints mean VOUT, ripple and efficiency
    make test        # what CI runs: netlists, logic, measurement tests, then signoff run on signoff/*.toml

More targets: `make trim CORNER=ss TEMP=-20 SEED=3` (the production trim on transistors: code and residual error;
an unknown corner fails and lists the corners), `make corners` (every bench at every corner), `make mc` (the trim
on five fixed mismatch seeds at each corner), `make blocks` (each leaf's own bench at tt).

Tools: ngspice 45 (with XSPICE and d_cosim), xschem, Icarus Verilog (iverilog, and ivlng for d_cosim), Python 3
with numpy, GNU make, and `signoff`, the sign-off command installed on the design machine (`signoff help`). The
SKY130 kit sky130A must be under $PDK_ROOT. `.ci/run` installs what it can from the distribution and runs
`make test`.

## Sign-off

`signoff run signoff/celhys.toml` judges every row of the specification at every corner. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, each with its figure or reason: rows not met yet, and parts of the specification not built yet.
SIGNOFF FAIL means a failure that is not listed.
