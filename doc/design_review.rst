Design review of the BSAMP
==========================

The plan of the BSAMP was read by three reviewers, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added two cases later. This table keeps each finding with its fix and the test or run that covers it. Where that test belongs to a part not built yet, the part is named and its row stays in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A replica at 1/40 of a 10/20 um stage has an offset sigma of 11.4 mV, so 1.4 to 2.8 of 40 samples fail where 2 are allowed.
     - high
     - The replica is sized from the offset budget first (6 mV one sigma) and its current is carried in the active budget. The generator-power stretch is listed as unmet if it cannot hold.
     - The offset equation against a hand sum from the kit's coefficients (equations part, azomid:equations) and the detect_mc row (detect bench, bsamp:spec:detect_mc). Both are still open.
   * - 2
     - At ff_hot the header throttles, VX rises by 26 to 50 mV in the VL state, and the switching point moves by half of it, so the first flip needs 71 mV at VIN.
     - high
     - The replica's PMOS source hangs on the main VX, so VM follows VX in each state.
     - The core loop bench prints VX and VM in both states (First view of bsamp_core after extraction). The equations test at ff_hot that compares both states with ngspice belongs to the equations part (azomid:equations).
   * - 3
     - With a 20 mV offset a 15 mV input toggles from VH and not from VL, so the figure depends on which DC solution ngspice found.
     - high
     - Every state-dependent bench sets the state with .ic on VI, without uic, runs from both states and reports the worse.
     - The core loop bench does so. tests/test_core_bench.py plants an offset in a copy of the sizing (tests/cases/ma1_offset.patch) and sees a 15 mV carrier cross VOUT from one state only, with the worse state reported.
   * - 4
     - The gain-sign fault could never be caught, because listed misses exit 0 and a flipped overall sign keeps the gain in dB.
     - high
     - A listed miss passes and an unlisted one fails the prediction check. The fault turns gm_n + gm_p into gm_n - gm_p, and ngspice figures are cached under the sizing's hash.
     - The gain_sign_flip fault and the prediction check (prediction part, azomid:fault:gain_sign_flip and azomid:proof:predictions).
   * - 5
     - Removing the chain's cut-off PMOS can't fail the standby row, since an off device already limits that leakage to a few nA.
     - high
     - The fault removes the bias reference's cut-off PMOS (MPCB), whose branch through MPB and rref has no other off device.
     - The cutoff_pmos_removed fault with the standby bench (azomid:fault:cutoff_pmos_removed).
   * - 6
     - With VH shorted to VL or RFB shorted, the bisection prints nothing and a sample that misses 80 mV has no crossings, so runs are void.
     - medium
     - The bisection prints the bracket end, quiet is judged from the output's extremes, crossing counts print 0 and expected failing measures are in may_fail.
     - The core loop bench counts crossings in its post script and prints 0 when there are none (tests/test_waves.py). The threshold bench and the rfb_short and vh_vl_short faults belong to later parts (azomid:fault:rfb_short, azomid:fault:vh_vl_short).
   * - 7
     - A loop that flips every second cycle gives a 216.5 MHz square that reads 18.4 dB from its half swing.
     - medium
     - Aout is pi/4 times the 433 MHz Fourier component over the last 20 cycles.
     - tests/test_waves.py holds the Fourier measurement against a full-rate square (half the swing) and a half-rate square (near zero). The gain bench that uses it is not built yet (bsamp:spec:gain).
   * - 8
     - Inside bsamp the generator and the core share VDD on a flat extracted netlist, so the generator's power can't be separated.
     - medium
     - bsamp_vgen is a signoff cell of its own with its own bench.
     - The generator_power row on the extracted bsamp_vgen (generator part, azomid:schematics and azomid:layout:bsamp).
   * - 9
     - The peak gain lies at the threshold, so 26 dB needs a threshold of 25.06 mV or less while the binding row asks for 25 mV or more.
     - medium
     - None to the row, which is not eased. It is printed as unmet with its best figure.
     - The gain_peak stretch row (gain bench, later part).
   * - 10
     - About 560 transient units must fit 35 minutes on 2 cores, which had not been measured.
     - medium
     - The unit time is measured on the extracted bsamp_core and the line is count times unit time.
     - First measured at 19.4 s a unit on the extracted core, so the line was missed (First view of bsamp_core after extraction). The repair caps the time step at 40 ps, which a solver study on the core figures at tt, ss_cold and ff_hot showed to move nothing, and cuts the header's fingers. The unit now takes 5.34 s (median of 13 runs) against 705 units counted bench by bench, 31.4 minutes on 2 cores (Transient unit time and the CI budget, `make unit-time`, `make solver-study`). CI's own time is the other check.
   * - 11
     - A single inverter at ss -20 C cannot flip the loop at 433 MHz.
     - high
     - The main amplifier is an odd chain of inverters, three stages for now.
     - The core loop bench at ss_cold. The extracted three-stage core does not yet toggle at 80 mV there from either state (First view of bsamp_core after extraction, azomid:miss:core_toggle_80:ss_cold).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - What a simulation showed
     - State
   * - 1
     - Once toggling, the loop keeps toggling below the threshold measured from rest, since VI's mean moves to VM.
     - The case holds. After 30 cycles at 80 mV, a 25 mV carrier kept VOUT toggling on every cycle from the low state at tt, and from both states at ff_hot (core loop bench, on the schematic and the extracted netlist alike).
     - The core loop bench prints release_25 from both states, held by the own row core_release_25, which is missed. The threshold bench, not built yet, must also step down from a toggling 80 mV carrier and print the release amplitude where it lies below 25 mV (azomid:case:threshold_release).
   * - 2
     - The detect bench calls a 15 mV carrier quiet when it flips the output and then holds, and passes a sample that has only one stable point.
     - With offsets planted by widening MA1's PMOS from 16 um to 40, 56 and 72 um at tt, a 15 mV carrier from the high state made VOUT toggle on, not flip and hold. At 96 um only one stable point was left.
     - The core loop bench counts every crossing from the carrier's onset and prints two_states. The detect bench, not built yet, must do both (azomid:case:detect_quiet).
