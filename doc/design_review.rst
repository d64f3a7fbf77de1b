Design review of the BSAMP
==========================

The plan of the BSAMP was read by three reviewers, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added two cases later, the second cut of the central cells was read twice more against the specification by one reviewer each, once as a plan and once as built, and the mend of the gain row was read by one more. These tables keep each finding with its fix and the test or run that covers it. Where that test belongs to a part not built yet, the part is named and its row stays in signoff/pending.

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
     - The threshold bench prints VX and VM in both states. On the schematic of bsamp they differ by under 0.2 mV between the states at every corner, and on the extracted bsamp by under 1 mV (Second cut of bsamp). The equations test at ff_hot that compares both states with ngspice belongs to the equations part (azomid:equations).
   * - 3
     - With a 20 mV offset a 15 mV input toggles from VH and not from VL, so the figure depends on which DC solution ngspice found.
     - high
     - Every state-dependent bench sets the state with .ic on VI, without uic, runs from both states and reports the worse.
     - The threshold bench does so, and prints each state's threshold under vth_mv, so signoff judges the worse. The first core's bench test that planted an offset (tests/cases/ma1_offset.patch) was removed with that bench, and no test plants an offset in the second cut yet. The detect bench of a later part must do so (azomid:case:detect_quiet).
   * - 4
     - The gain-sign fault could never be caught, because listed misses exit 0 and a flipped overall sign keeps the gain in dB.
     - high
     - A listed miss passes and an unlisted one fails the prediction check. The fault turns gm_n + gm_p into gm_n - gm_p, and ngspice figures are cached under the sizing's hash.
     - The gain_sign_flip fault and the prediction check (prediction part, azomid:fault:gain_sign_flip and azomid:proof:predictions).
   * - 5
     - Removing the chain's cut-off PMOS can't fail the standby row, since an off device already limits that leakage to a few nA.
     - high
     - The fault removes the cut-off PMOS of a branch that has no other off device. In the first core that was the bias reference's MPCB. In the second cut it is the header switch MPH, since the generator's replica and the n-well divider hang on VX.
     - The cutoff_pmos_removed fault with the standby bench (azomid:fault:cutoff_pmos_removed).
   * - 6
     - With VH shorted to VL or RFB shorted, the bisection prints nothing and a sample that misses 80 mV has no crossings, so runs are void.
     - medium
     - The bisection prints the bracket end, quiet is judged from the output's extremes, crossing counts print 0 and expected failing measures are in may_fail.
     - The threshold bench prints the bracket end (150 or 5) and says so in its log. tests/test_threshold.py runs it on a stand-in whose hysteresis lies above and below the bracket. The rfb_short fault lifts the threshold at ff_hot to 65 mV on the schematic and is caught (signoff's faults check). The vh_vl_short faults need the layout of bsamp (azomid:fault:vh_vl_short).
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
     - First measured at 19.4 s a unit on the extracted core, so the line was missed (First view of bsamp_core after extraction). The repair caps the time step at 40 ps, which a solver study on the core figures at tt, ss_cold and ff_hot showed to move nothing, and cuts the header's fingers. The unit now takes 5.34 s (median of 13 runs) against 705 units counted bench by bench, 31.4 minutes on 2 cores (Transient unit time and the CI budget, `make unit-time`, `make solver-study`). CI now counts the units that signoff's runs simulate and gates on the count (`make units`; 316 units in a CI run at c1b8076, Transient unit time and the CI budget, The count of a CI run).
   * - A
     - Found while fixing: a single inverter at ss -20 C cannot flip the loop at 433 MHz.
     - high
     - The main amplifier is an odd chain of inverters, three stages for now.
     - The threshold bench at ss_cold, which toggles the three-stage chain at 28 and 34 mV on the schematic of bsamp and at 46 and 45 mV on the extracted bsamp (Second cut of bsamp). The first core's bench, which first showed it, was removed with that core.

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
     - Closed. The threshold bench steps a toggling 80 mV carrier down and prints the release from each state under vth_mv, so the threshold row holds it. On the extracted bsamp the release lies between 40 and 48 mV at the five corners (Second cut of bsamp).
   * - 2
     - The detect bench calls a 15 mV carrier quiet when it flips the output and then holds, and passes a sample that has only one stable point.
     - With offsets planted by widening MA1's PMOS from 16 um to 40, 56 and 72 um at tt, a 15 mV carrier from the high state made VOUT toggle on, not flip and hold. At 96 um only one stable point was left.
     - The first core's bench counted every crossing from the carrier's onset and printed two_states. It was removed with that core, and the detect bench, not built yet, must do both (azomid:case:detect_quiet).

Findings of the review of the second cut's plan
-----------------------------------------------

One reviewer read the plan of the second cut against the specification. The numbers are those of the plan's design review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - No DC flows in RFB, so a shorted RFB left the thresholds inside 25 to 60 mV and the rfb_short fault could not fail the threshold row.
     - high
     - RB from VI to VM beside RFB, both rhigh 0.5 x 15 um, so VI rests at VM plus or minus Va RB/(RB + RFB).
     - The rfb_short fault (tests/faults/rfb_short.patch) on the threshold row's schematic item, run by every signoff run. It lifted the threshold at ff_hot to 65 mV and was caught. The margin is one value, 5 mV past the limit, at one corner.
   * - 12
     - Va follows the absolute value of rhigh, and the gain row narrows the window, so the target is 30 to 42 mV at every corner and passive crossing.
     - high
     - Thresholds sized to 30 to 42 mV. Source degeneration of the replica compresses Va between the MOS corners (Hand sizing of the second cut, Generator).
     - The threshold row on the extracted bsamp, 35 to 48 mV at the five corners (Second cut of bsamp). `make crossings` ran the threshold bench once at the passive crossings, where with the present sizing ss -20 C with bcs passives misses at 20 to 27 mV (azomid:miss:crossing:ss_cold_bcs). The gain bench at the crossings is not built (azomid:proof:crossings).
   * - 13
     - At ss -20 C and 0.9 V the chain may not toggle at all, since its current falls to about a fifth.
     - high
     - None to the design yet. The crossing is a case for the equations and the crossings run.
     - `make crossings`, once and outside CI: with the first sizing ss -20 C at 0.9 V with wcs passives read 58/60 mV from rest and a release of 150 mV in the low state. With the present sizing and the bench judging on two grids it reads 53/59 mV from rest and 48/60 mV at release, inside the row (Threshold of bsamp at the crossings). The equations part must hold it too (azomid:equations).
   * - 14
     - The CI time was 2.6 times over budget, and the second cut adds devices.
     - medium
     - The unit-time repair came first. DC devices keep few fingers, and the threshold bench starts its bisection from a narrow bracket.
     - `make unit-time` on bsamp with the extracted second-cut core (6.1 s a unit, median of three) and the count in Transient unit time and the CI budget, and since c1b8076 CI's count of the units that signoff simulated (`make units`).
   * - 15
     - The header limit could not hold at ff_hot and still let ss_cold through, and a burst brought back the sag.
     - medium
     - The header MPH is only a switch (64/0.13 um) and the bias reference is gone.
     - VX in both states from the threshold bench, within 8 mV of VDD at ff_hot on the schematic. The active current row (supply bench, bsamp:spec:active_current) and the cutoff_pmos_removed fault (azomid:fault:cutoff_pmos_removed) are not built yet.
   * - 16
     - At tt and 0.9 V the low state's threshold lay between 15 and 25 mV, within one or two sigma of the offset of a quiet 15 mV carrier.
     - high
     - Each state's threshold at tt and 0.9 V must exceed 15 mV plus three sigma of the offset at VIN. The replica at code 1 is 4/8 um, so three sigma is 12.4 mV and each state must exceed 27.4 mV.
     - The threshold bench at tt and 0.9 V on the schematic, 33 and 31 mV (`make second-cut`). The detect_mc row and the yield loop are not built yet (bsamp:spec:detect_mc, azomid:yield_loop).

Findings of the review of the second cut as built
-------------------------------------------------

One reviewer who had no part in the second cut read the specification, the plan, the changes that the built cells make to it (source degeneration of the replica, the code fingers with their switches and cut-offs, the SELV inverters, the sizes) and the sizing note, and worked failing cases through by hand. The fixes below are proposals where the table says so, and the runs named were made after the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the sub amplifier runs in weak inversion with both devices held back by body effect. It can carry about 0.4 to 0.7 uA, enough for the DC rest (94 nA) but a third to a fifth of what swinging VS at 433 MHz needs, so CFB gives no kick and the chain alone must flip the loop. The extracted core already misses there, and the gain at 60 mV is likely to miss too. Rest offsets of 3.3 and 4.7 mV at ss_cold lie near one sigma of the offset.
     - high
     - Proposed, not applied in this cut: the n-well of msp on SH, msn two to three times wider with MA3 resized for the load, and RB and RFB doubled. In a scratch run msn at 8 um (with mslc at 6 um) made the extracted core worse at ss_cold (77/55 mV from rest), so the next part must size these together. The layout cut found the cause elsewhere and narrowed msp to 1.5 um instead, which keeps VI's mean within 1 mV of VM while the loop toggles at ss_cold, with RG and the replica's degeneration lengthened to hold tt at 0.9 V. The reviewer also found the release steps too short for VI's mean to settle (about 18 cycles), and the bench then held 45 cycles a step, which moved the release at ss_hot and ff_hot by 4 mV on the schematic. It now holds 40, which gave the same figures on the extracted bsamp (Second cut of bsamp, Threshold bench).
     - The threshold row on the extracted bsamp, met at ss_cold with 46/45 mV from rest and 40/40 mV at release after msp was narrowed to 1.5 um (Second cut of bsamp, Extraction at ss_cold). The gain row from both states (bsamp:spec:gain) and the detect Monte Carlo (bsamp:spec:detect_mc) are still open.
   * - R2
     - The degeneration cancels only about a third of rhigh's spread, so at the passive crossings Va moves with rhigh. By hand, ff_hot with wcs passives reads about 54 mV and ss_hot with bcs about 26 mV.
     - medium
     - Tried: rsp and rsn three and five times longer with RG lengthened. Both keep the four passive crossings inside the row (26 to 50 and 29 to 53 mV) but lift the five corners to 31 to 48 and 33 to 46 mV, and the longest made the extracted core worse at ss_cold (74/43 mV). The shortest was kept for the schematic cut. The layout cut took the three-times-longer degeneration (rsp 13.05 um, rsn 14.175 um) with RG at 10.5 um, once msp was narrowed (Hand sizing of the second cut, Generator), and the crossing that this sizing misses is listed.
     - `make crossings` (Threshold of bsamp at the crossings): with the first sizing ss_hot with bcs passives read 24/24 mV. With the present sizing (longer RG and degeneration) it reads 26/28 mV, ff_hot with wcs 55/55 mV, and ss -20 C with bcs passives misses at 20/27 mV from rest and is listed (azomid:miss:crossing:ss_cold_bcs).
   * - R3
     - A fault proves little at a corner where the design already fails. rfb_short is caught at ff_hot only, where the short lifts the threshold to about 64 mV by hand, a few mV past the limit, and a stronger degeneration would take that margin away. vh_vl_short leaves the dynamic share of the threshold, about 27 mV at ss_cold, which passes there. cutoff_pmos_removed would leave about 26 uA in standby through the replica, RB and the divider, but there is no standby bench yet.
     - medium
     - None to the design. signoff counts a fault only when it turns a passing item into a failing one, and the threshold row passes on the clean design at every corner, on the schematic item before the layout and on the extracted bsamp now. The dcbias bench of a later part should carry the rfb_short fault too, since the short doubles the distance between the two rest points of VI at every corner.
     - signoff's faults check: rfb_short lifted ff_hot to 65 mV on the schematic and was caught. With both views shorted and the row on the extracted bsamp it lifts ff_hot to 80 mV and is caught by the threshold row (`signoff run signoff/bsamp.toml --only faults`), now that the clean row passes at every corner. vh_vl_short and cutoff_pmos_removed wait for the layout of bsamp and the standby bench (azomid:fault:vh_vl_short, azomid:fault:cutoff_pmos_removed).
   * - R4
     - At ss_cold the low state's rest offset grows by only 0.6 mV at VIN from code 2 to code 3, under the bisection's 1 mV, so the four codes may tie and the selv_monotonic stretch row fail.
     - low
     - The selv bench of a later part bisects to 0.25 mV. The sub amplifier's fix of R1 widens the steps.
     - The selv bench and the selv_monotonic stretch row (later part). benches/vgen.sp prints Va at the four codes, 7.6, 12.7, 16.8 and 20.1 mV at ss_cold.

The reviewer also found sound: VM against MA1 with rsn 9 % longer than rsp (within 1 mV at ss_cold by hand), the resistors' and switches' mismatch (under 0.2 mV each against 3.76 mV), the offset budget at tt and 0.9 V, the current at code 3 (about 231 uA at ff_hot by hand), the state after standby and the wake-up time. It noted that mcp and mcn cut nothing in standby while MPH works, since VX is already down.


Findings of the review of the gain mend
---------------------------------------

One reviewer who had no part in the gain work read the specification, the sections Where the duty cycle went and The mend of the report Gain of bsamp, the device list and the sizing, at a stage when MA1 was 9/18 um and RB and RFB 7.5 um, and worked failing cases through with runs of its own on the schematic. Its figures below are from those runs. The fixes were checked afterwards on the extracted bsamp, and the runs that cover them are named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The threshold row fails at ss_cold. With the wider MA1 and RB and RFB halved, the schematic read 19/23 mV from rest and 20 mV at release there, and 24 mV at release at tt and ss_hot. msp and msn take about 122 kohm each at ss_cold, so the shorter RB and RFB give more of Va to the sub amplifier, and the longer RG does not make that up.
     - high
     - MA1 back to 6/12 um (with a wider MA1 the release fell to 24 to 26 mV at tt, ss_cold, ss_hot or ff_cold in attempts 5 and 11 to 15 of Gain of bsamp), RB and RFB at 10 um, and rsn at 15.0 um.
     - The threshold row on the extracted bsamp at the five corners (signoff's spec check, and the table Extracted bsamp beside its schematic in Second cut of bsamp).
   * - G2
     - A shorted RFB no longer fails the threshold row. On the schematic it gave 55/57 mV at ff_hot, inside the row, where it had given 69/71 mV before.
     - high
     - RB and RFB at 10 um. RFB replaced by 1 ohm in the extracted netlist of attempt 18 with RB and RFB at 10 um gave 64/59 mV from rest at ff_hot (Gain of bsamp, Attempts).
     - signoff's faults check with rfb_short, which plants the short in both views and runs the threshold row at the five corners.
   * - G3
     - The blind range at tt and 0.9 V, which the detect Monte Carlo needs at 15 mV, shrank from 29/29 to 22/22 mV from rest on the schematic.
     - medium
     - None beyond G1. The threshold at tt and 0.9 V is printed by `make second-cut` for each state.
     - The detect_mc row, not built yet (bsamp:spec:detect_mc).
   * - G4
     - The wider MA1 raised the current at ff_hot from 185 to 262 uA on the schematic, against 300 uA.
     - medium
     - MA1 back to 6/12 um (G1).
     - The rest current that the threshold bench prints at each corner (Second cut of bsamp). The active_current row waits for the supply bench (bsamp:spec:active_current).
   * - G5
     - The plan's reasoning was wrong in three places. The MOS devices of the sub amplifier do not only switch (at ss_cold about 120 of the 140 kohm of each path), the rest offset fell by a fifth to a third rather than a little, and the longer RG did not hold the threshold.
     - medium
     - The report's section The mend was corrected.
     - Reading of the report.
   * - G6
     - At the passive crossings the threshold spreads from 12 mV (ss with bcs passives at -20 C) to 50 mV (ff with wcs at 85 C) on the schematic, and at ss -20 C and 0.9 V Va is 7.8 mV and the gain 17.36 dB.
     - medium
     - None to the design. The crossings are run on the extracted bsamp by `make gain` and each miss is listed in signoff/pending with its figure.
     - `make gain` (Gain of bsamp, Crossings) and the azomid:miss:crossing rows.
   * - G7
     - The threshold bench prints vth_mv four times, and ngspice.read_printed refuses a name printed twice.
     - low
     - None. signoff judges each value printed under a name, so the rest and release thresholds of both states each hold the row. Azomid's own runs read the named figures vth_rest_STATE_mv and vth_release_STATE_mv instead.
     - signoff's spec check, which lists each of the four values.
   * - G8
     - The gain margin is thin, and the schematic gave 18.25 dB at ss_cold where the extracted block before the mend gave 17.87 dB, so the mend must be confirmed on the extracted block.
     - low
     - The gain row is measured on the extracted bsamp.
     - signoff's spec check of the gain row at the five corners, and `make gain` (Gain of bsamp, Figures).

The reviewer also found sound: the main_nmos_half fault (VOUT stuck, the gain row fails at tt and ss_cold), VH shorted to VL (7 mV at tt and 14 mV at ss_cold, so the threshold row fails), the balance of the two legs over the passive corners and temperature (pull-up against pull-down 0.88 to 1.08 at eleven corners), standby with the legs inside the cut-offs, a removed header switch (the replica alone draws about 12 uA in standby), and the area. It did not check the extracted netlist, the layout, the other benches or the Monte Carlo.

