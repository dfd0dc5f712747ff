Celhys design review
====================

Every case that a review of the plan or of a landing found, in one table: the failing case, its severity, what the
design does about it, the run or test that covers it, and its status. R1-R9 come from the review of the plan, C1-C4
from the second reading of the plan, P1-P9 from the review of the first landing on transistors, and Q1-Q5 from the
review of the phase-2 landing, G1 from a check of the power stage's gate voltages, and D1 from a reading of the
README. Statuses are from `.ci/run` on a clean clone of commit af1ce5a (2026-12-24), G1's, Q3's and Q5's from the
one on commit f0363c6 (2026-12-25), whose figures are in doc/corners.md, Q1's and Q2's from the design notes,
Q4's from its two commands run by hand on a fresh clone of commit c4dfe3f, and D1's from the README;
`signoff sim signoff/celhys.toml BENCH --corner CORNER` runs one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 14 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - Start-up misses 400 us at ff_hot: a precharge before every packet lowers the average current.
     - serious
     - Precharge only after an idle, never between back-to-back packets; one-shot resistor in res_high_po.
     - startup_settle, startup_peak
     - met: startup_settle and startup_peak at every corner (doc/corners.md)
   * - R2
     - A second packet per crossing breaks 50 mV of ripple at VIN 2.5 V, ss_cold.
     - serious
     - Comparator of 130 ns at tt (tail of eight units); blanking longer than its delay.
     - ripple; regulate prints packets_per_crossing
     - met: ripple at most 50 mV at every corner and VIN; ss_cold, 2.5 V is the worst, 29.2 mV (doc/corners.md)
   * - R3
     - The trim centres the valley of the ripple while the rows judge the mean.
     - margin
     - TEST offset segment in the divider (+0.365% of VOUT), switched in only during the trim.
     - vout_trimmed, vout_trimmed_mismatch
     - met: vout_trimmed and vout_trimmed_mismatch within 1.5% on every run at every corner and sample (1.7916-1.8162 V); the 1% stretch row (nominal sample) is met
   * - R4
     - CI cannot finish in 30 minutes (ringing idle, long closed-loop runs).
     - process
     - Anti-ring switch in idle; settled starts; a fixed count of crossings; KLU in the trim and start-up decks.
     - .ci/run prints its wall time
     - open: .ci/run takes 54 minutes with the drawn core against the 30 aimed at (wall time in doc/design-notes.md)
   * - R5
     - The floating HS latch wakes on at power-up and turns the HS on in reset or in precharge.
     - serious
     - Reset-dominant latch with a BOOT-SW UVLO clamp; HS held in reset while ``ready`` is low.
     - startup bench presets the latch on with C_boot empty
     - fixed: the startup rows are met with the latch woken on; the power stage reads the HS gate (``hon``), which
       resets a latch set with no request and holds off the precharge, so the VIN-pin peak at start-up is 138-274 mA
       (row vin_pin_startup, every corner; 1133 mA on commit 009663a); benches/blocks/powerstage_runt.sp forces
       the fault
   * - R6
     - TEST and TRIM come from logic powered by the rising rail: TEST=1 locks start-up, code 31 overshoots.
     - serious
     - ``armed`` latch in the VIN domain; TRIM reads 0 and TEST is ignored until FB first passes the code-0 trip.
     - startup bench drives TEST and code 31 until a 1.6 V POR
     - met: startup rows and restart_after_collapse at every corner
   * - R7
     - A 1.8 V TEST cannot drive VIN-domain CMOS at 4.5 V.
     - serious
     - NMOS pull-down receivers with 50 nA loads and a Schmitt trigger, pins pulled down.
     - trim rows at every corner; quiescent
     - met: the trim reads TEST and TRIM at every corner; quiescent 2.52 uA at code 16
   * - R8
     - HS and LS overlap at ss_cold because the dead time sits upstream of unequal paths.
     - serious
     - Adaptive break-before-make in the power stage, each switch sensing the other's gate.
     - efficiency; regulate prints deadtime_ns
     - met: efficiency at every corner; dead time 7-11 ns gate to gate
   * - R9
     - ZCD and one-shot start from zero bias when enabled; ``zc`` is not blanked.
     - serious
     - Local fast bias enabled with the packet; ``zc`` blanked 67 ns after LS turn-on.
     - packet_peak, oneshot_first_packet; regulate prints i_zc_ma
     - met: packet_peak and oneshot_first_packet at every corner and VIN
   * - C1
     - VOUT collapses with VIN up: ``armed`` stays set and a false TEST stops packets for good.
     - serious
     - A VOUT detector clears ``armed`` while TEST reads high.
     - restart_after_collapse (benches/collapse.sp)
     - fixed: restart_after_collapse met at every corner
   * - C2
     - The start-up error was taken against the run's own late mean, so a start stuck at the code-0 set point
       passed.
     - serious
     - The set point comes from a settled regulate run at the same corner, VIN and code.
     - startup_settle (benches/startup.py)
     - fixed: startup_settle against the regulate bench's set point, met at every corner
   * - C3
     - A reference that rises after ``ready`` sets ``armed`` at VOUT near 0.87 V.
     - serious
     - VREF's start-up timing stated at the pin (within 1% once VIN passes 1.8 V); the startup bench delays VREF.
     - startup rows
     - fixed at the pin; startup rows met with VREF delayed
   * - C4
     - Three packet periods misread efficiency when a crossing fires two packets.
     - margin
     - The window runs between falling-trip crossings and no efficiency is printed when VOUT differs at its ends.
     - tests/test_regulate_meas.py; efficiency
     - already handled; tests/test_regulate_meas.py passes
   * - P1
     - The precharge retriggers: five precharges in one crossing at tt, VIN 4.5 V, -153 mA, BOOT 10.36 V; eleven
       on one mismatch sample, -395 mA, BOOT 10.78 V, regulation lost.
     - serious
     - The delay line runs from the packet latch alone, so the ``stale`` latch's reset is a level held to the
       packet's end. Since then: a packet that reaches OFF without SW having risen makes the next one precharge,
       the refresh latch resets whenever BOOT is a threshold above VIN, every hs_on pulse is followed by an HS
       latch reset, and C_xp is 2 x 2 um (design notes).
     - reverse_current rows and node rows of every closed-loop bench; precharges printed; the sequencer's leaf
       bench and benches/blocks/powerstage_runt.sp
     - fixed: reverse_current met in regulate, step, startup, collapse and trimmed at every corner and sample
       (-19.9 mA at worst, regulate at ss_cold); BOOT at most 9.82 V
   * - P2
     - The one-shot trips on a PMOS threshold, so the peak current runs 63-66 mA at ff_hot and 90-125 mA at ss_cold.
     - margin
     - An NMOS comparator against VREF ends the ramp; only R1 x C1 sets K.
     - packet_peak, oneshot_first_packet
     - fixed: packet_peak 77-111 mA over every corner and VIN; oneshot_first_packet within 0.5%
   * - P3
     - ``ready`` rises with no bias current when the start-up is dead.
     - serious
     - ``ready`` follows the mirrored bias current.
     - bias_start, iref_at_ready, and the planted start-up fault against both
     - fixed: iref_at_ready met at every corner; the planted start-up fault fails bias_start and iref_at_ready
   * - P4
     - Quiescent current 3.96 uA against 4 uA.
     - margin
     - The VOUT detector is a five-transistor amplifier on one bias unit instead of a second comparator.
     - quiescent
     - fixed: quiescent 2.52 uA at tt
   * - P5
     - CI took 62 minutes against the 30 aimed at.
     - process
     - KLU in the trim and start-up decks; trtol kept at 7 in the start-up and collapse decks and 40 ns steps at
       most in the regulate deck, each compared with tighter runs (design notes, Step control against run time).
     - .ci/run wall time
     - open: 54 min 24 s on a clean clone of commit af1ce5a, with the drawn core (40 min 06 s on the schematic
       core, commit 009663a); still over the 30 aimed at
   * - P6
     - The divider is in res_high_po, not the specification's res_xhigh_po.
     - departure
     - Three attempts at res_xhigh_po in the whole circuit; the divider stays res_high_po, built from 122 equal
       units.
     - benches/blocks/divider_resistors.sp; signoff/pending
     - open (tool): three attempts recorded in signoff/pending; the third (W 1.41 L 12.54 units with antenna
       diodes) held at seven of the nine regulate points and lost its solution at ss_cold and ff_hot, 4.5 V, so
       the divider stays res_high_po
   * - P7
     - The device ratings were checked only in the regulate bench.
     - serious
     - Every closed-loop bench prints vboot_max, vboot_sw_max and vsw_max over the whole run.
     - boot_node, boot_gate and sw_node rows of step, startup, collapse and trimmed
     - fixed: boot_node, boot_gate and sw_node rows of step, startup, collapse and trimmed met at every corner and sample
   * - P8
     - No feedback loop was shown stable.
     - margin
     - The loops are listed in the design notes; the one-shot's replica loop is a positive loop whose gain stays
       far below 0 dB.
     - oneshot_replica_loop
     - fixed: bias_loop and oneshot_replica_loop met at every corner
   * - P9
     - No noise estimate at the trim's decision.
     - margin
     - Estimate from ``.noise`` of the comparator with the divider at the trip.
     - benches/blocks/comparator_noise.sp (design notes)
     - estimate in the design notes (rerun on commit 8ef51ac, after the comparator's clamps): 0.08-0.09 code rms
       integrated to 3 MHz, the comparator's noise bandwidth, at every corner
   * - G1
     - Power-stage gates over 5.5 V from their source at VIN 4.5 V.
     - serious
     - Gate-grounded NMOS clamp on SW; junction clamps on the HS latch nodes.
     - device_gate_rating
     - met: 5.30 V at worst (ss_cold, 4.5 V; XMhold)
   * - Q1
     - The one-shot resets C2 and d only in the 2.3-4.5 ns enable gap between back-to-back packets.
     - serious
     - None yet.
     - the one-shot leaf bench's reset_ns (1.7-2.2 ns at the crossings); no row on a back-to-back pair
     - open: not repaired
   * - Q2
     - Latches change state inside one time step, and CI's figures include those events.
     - serious
     - None yet beyond the charge tolerances listed under solver_latch_flips.
     - solver_latch_flips (signoff/pending)
     - open: not every switching deck has a tighter run recorded at every corner; regulate at tt, 3.3 and 4.5 V, counts whole packets only at chgtol 1e-16 (design notes)
   * - Q3
     - The trim search returns the floor code, not the nearest.
     - margin
     - None yet.
     - trim_error
     - open: met with no margin, 1 / 0 / 1 code at tt / ss_cold / ff_hot
   * - Q4
     - ``make sim-typ`` and ``make trim CORNER=ss TEMP=-20 SEED=3`` fail as a fresh clone's first command.
     - margin
     - None yet.
     - none: ``.ci/run`` runs ``make test`` only
     - open: sim-typ finds no build/layout/bias.mag; iverilog takes TEMP=-20 for its temporary folder
   * - Q5
     - Cold-start packets peaked at 132-260 mA: below VOUT 1 V the replica left x near 1 V.
     - margin
     - R5 joins the ramp current while M5 carries none.
     - startup_packet_peak
     - tt, ff_hot met; ss_cold 132.7 mA from R1 x C1 (pending)
   * - D1
     - README: no load named for start-up figures; cold-start packets said to stay near 100 mA.
     - margin
     - README states the bench's load and that packets below 1 V of VOUT are smaller.
     - startup_settle, startup_packet_peak
     - done; an ideal sink meets ff_hot
