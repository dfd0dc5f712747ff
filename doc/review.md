# Celhys: design-review findings and where they stand

The findings R1-R9 of the design review of the Celhys plan, each with the bench or test that shows it closed and
its status on the schematic netlists. Figures name the run that made them: `signoff sim signoff/celhys.toml BENCH
--corner CORNER` (or `signoff run signoff/celhys.toml` for every corner), and the leaf benches in benches/blocks/.

| finding | fix as built | shown by | status |
|---|---|---|---|
| R1 start-up misses 400 us at ff_hot | precharge only after an idle (sequencer `stale` latch), never between back-to-back packets; one-shot resistor in res_high_po; `ready` at ~2.0-2.3 V | startup rows (settle_err_pct, vout_max) at every corner | RESULT_R1 |
| R2 a second packet breaks the ripple at 2.5 V ss_cold | comparator 130 ns at tt (tail of 8 units), blanking ~195 ns after each packet | ripple rows; regulate prints packets_per_crossing | RESULT_R2 |
| R3 the trim centres the valley, the rows judge the mean | divider TEST offset segment +0.367% of VOUT (benches/blocks/divider.sp) | trimmed rows; trim prints trim_offset_mv | RESULT_R3 |
| R4 CI cannot finish in 30 minutes | anti-ring switch SW-VOUT in idle; settled `.ic` starts; a fixed count of falling-trip crossings; trim sweeps in `.dc` | .ci/run prints its wall time | RESULT_R4 |
| R5 the floating HS latch has no defined state at power-up | reset-dominant latch, BOOT-SW UVLO clamp on the HS gate, HS held reset while `ready` is low and through precharge | startup bench presets the latch on with C_boot empty, every corner | RESULT_R5 |
| R6 TEST and TRIM come from logic powered by the rising rail | VIN-domain `armed` latch: cleared by `ready` low, set when FB first rises above the code-0 trip; TRIM gated to 0 and TEST ignored until then | startup bench drives TEST=1 and code 31 from a wake-up model until a 1.6 V POR | RESULT_R6 |
| R7 a 1.8 V TEST cannot drive VIN-domain CMOS | NMOS pull-down receivers with ~50 nA loads and a Schmitt (sequencer `rx` cells), pins pulled down | trim rows at VIN 2.5, 3.3 and 4.5 V; quiescent at code 16 | RESULT_R7 |
| R8 the dead time sits upstream of unequal paths | adaptive break-before-make in the power stage: LS only after the HS gate is sensed low, HS only after the LS gate is low | efficiency rows; regulate prints deadtime_ns | RESULT_R8 |
| R9 ZCD and one-shot start from zero bias | both enabled from the packet's start with a local fast bias; `zc` blanked 67 ns after LS turn-on; ramp from HS turn-on (`swh`) | regulate prints ipk_ma and i_zc_ma at VIN 2.5 and 4.5 V at every corner | RESULT_R9 |
