# Celhys: design-review findings and where they stand

The findings R1-R9 of the design review of the Celhys plan, each with the bench or test that shows it closed and
its status on the schematic netlists. Figures name the run that made them: `signoff sim signoff/celhys.toml BENCH
--corner CORNER` (or `signoff run signoff/celhys.toml` for every corner), and the leaf benches in benches/blocks/.

| finding | fix as built | shown by | status |
|---|---|---|---|
| R1 start-up misses 400 us at ff_hot | precharge only after an idle (sequencer `stale` latch), never between back-to-back packets; one-shot resistor in res_high_po; `ready` at ~2.0-2.3 V | startup rows (settle_err_pct, vout_max) at every corner | startup rows at every corner: see the README table (CI run on commit 0a67875) |
| R2 a second packet breaks the ripple at 2.5 V ss_cold | comparator 130 ns at tt (tail of 8 units), blanking ~195 ns after each packet | ripple rows; regulate prints packets_per_crossing | met: ripple 17.7 / 46.0 / 19.0 mV at tt / ss_cold / ff_hot, 1 to 4 packets a crossing (CI run on commit 0a67875); the ss_cold 2.5 V margin is thin |
| R3 the trim centres the valley, the rows judge the mean | divider TEST offset segment +0.367% of VOUT (benches/blocks/divider.sp) | trimmed rows; trim prints trim_offset_mv | offset 6.5-6.7 mV at VOUT; vout_trimmed open (trim sweep settling and VIN 4.5 V mismatch samples, see signoff/pending) |
| R4 CI cannot finish in 30 minutes | anti-ring switch SW-VOUT in idle; settled `.ic` starts; a fixed count of falling-trip crossings; trim sweeps in `.dc` | .ci/run prints its wall time | not met: the whole .ci/run took 62 minutes against the 30 aimed at (see doc/design-notes.md, CI time) |
| R5 the floating HS latch has no defined state at power-up | reset-dominant latch, BOOT-SW UVLO clamp on the HS gate, HS held reset while `ready` is low and through precharge | startup bench presets the latch on with C_boot empty, every corner | startup rows at every corner: see the README table; the latch woke on with C_boot empty and the UVLO held the HS gate (CI run on commit 0a67875) |
| R6 TEST and TRIM come from logic powered by the rising rail | VIN-domain `armed` latch: cleared by `ready` low, set when FB first rises above the code-0 trip; TRIM gated to 0 and TEST ignored until then | startup bench drives TEST=1 and code 31 from a wake-up model until a 1.6 V POR | startup rows at every corner: see the README table; collapse (second review, case 1) restarts at every corner: 1.8039 / 1.8000 / 1.8006 V (CI run on commit 0a67875) |
| R7 a 1.8 V TEST cannot drive VIN-domain CMOS | NMOS pull-down receivers with ~50 nA loads and a Schmitt (sequencer `rx` cells), pins pulled down | trim rows at VIN 2.5, 3.3 and 4.5 V; quiescent at code 16 | trim at VIN 3.3 V on every corner reads TEST and TRIM (codes 9-22 chosen on the mismatch samples); quiescent 3.96 uA at code 16 (CI run on commit 0a67875) |
| R8 the dead time sits upstream of unequal paths | adaptive break-before-make in the power stage: LS only after the HS gate is sensed low, HS only after the LS gate is low | efficiency rows; regulate prints deadtime_ns | met: efficiency 90.9 / 88.6 / 92.1% at 3.3 V; dead time 7.5-11.7 ns (CI run on commit 0a67875) |
| R9 ZCD and one-shot start from zero bias | both enabled from the packet's start with a local fast bias; `zc` blanked 67 ns after LS turn-on; ramp from HS turn-on (`swh`) | regulate prints ipk_ma and i_zc_ma at VIN 2.5 and 4.5 V at every corner | met at the nominal samples: ipk 56-126 mA, i_zc -2 to +7.7 mA at 2.5 and 4.5 V (CI run on commit 0a67875); some VIN 4.5 V mismatch samples end packets at up to -295 mA (open, in signoff/pending) |
