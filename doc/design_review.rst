Celhys: cases from the second review of the plan
================================================

A second reading of the plan and the specification raised four cases. Each that held for the plan is entered
here, in short, with what the design does about it now. Findings of the first review (R1-R9) are in review.md.

1. A collapse of VOUT with VIN up leaves ``armed`` set
------------------------------------------------------

Held. ``armed`` is cleared only by ``ready`` falling, that is by VIN. If VOUT falls below the 1.6 V POR of the
chip's logic while VIN stays up (an overload, or a tester that lets VOUT go before TEST falls), the logic's
wake-up can drive TEST high and code 31 again, and ``armed`` obeys them: packets stop whenever TEST reads high,
so VOUT hovers near the receiver's threshold and the converter does not cold-start again. The rule for the
sequencer: ``armed`` also clears whenever VOUT falls below a level between the POR and the code-0 trip.
Status: fixed. A VOUT detector (the comparator leaf again, on a tap of the divider against VREF, tripping at
1.65 V at code 0, 1.70 V at code 16, 1.76 V at code 31) clears ``armed`` with ``ready``. The collapse bench
pulls VOUT to 1.31 V with 150 mA for 20 us at VIN 3.3 V while the logic wakes with TEST and code 31: at tt
``armed`` clears at 24 us, re-arms at 93 us and VOUT returns to 1.803 V (row restart_after_collapse).

3. A reference that rises after ``ready`` arms too early
-------------------------------------------------------

Held for the plan: ``ready`` watches only the bias current and VIN, and the plan gave VREF no start-up timing. A
VREF still at 0.6 V when packets begin lets FB pass the code-0 trip at VOUT near 0.87 V. Status: fixed at the
pin: VREF must be within 1% of 1.200 V once VIN has passed 1.8 V on its way up, ahead of ``ready`` (VIN about
2.0 V), a timing that the chip's reference must meet; the startup bench's VREF rises as late as that allows
(it steps when VIN passes 1.3 V, through 10 kOhm into 300 pF) and is within 1% at 63 us, against ``ready`` at
74 us (tt). The VOUT detector of case 1 also keeps ``armed`` clear below 1.65 V, though it shares VREF. 

4. Three packet periods misread efficiency when a crossing fires two packets
---------------------------------------------------------------------------

Held for the plan's wording. Status: already handled in the regulate bench: its window starts and ends on
falling-trip crossings (the 2nd and 5th rising edges of the comparator's output), so it holds whole repeats of the
packet pattern; it counts the packets in it (packets_per_crossing), adds the change of the output capacitor's
energy, and prints no efficiency when VOUT differs by more than 2 mV between the window's ends, so the row fails
unmeasured. tests/test_regulate_meas.py checks those lines on signals with known answers.
