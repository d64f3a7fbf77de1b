# Transient unit time and the CI budget

Sign-off in CI is budgeted in transient units. One unit is 60 carrier cycles at 433 MHz (138.6 ns) of simulated time. `make unit-time` times one unit from the high state at tt with one ngspice thread (benches/unit_time.sp), first on the extracted bsamp_core and now on the extracted bsamp. Since commit 3279479, CI counts the units that signoff's runs simulated and gates the count, not the seconds (The count of a CI run, the last section). Before that, sign-off had to fit 35 minutes on 2 cores, which is 4200 core-seconds, so the count of units times the unit time had to stay below that, and the sections down to Cost cuts in the threshold bench were written against that line.

The first extracted core took 19.4 s a unit, and about 560 units were expected, so the line was missed by a factor of 2.6 (First view of bsamp_core after extraction, Time of one transient unit). Two changes bring it back:

- The core decks cap the time step at 40 ps, where they had let ngspice cap it at 20 ps.
- The header's DC devices are drawn with fewer fingers, so the extraction holds 43 MOS devices and 228 wiring resistors instead of 82 and 353.

The unit now takes 5.34 s (median of 13 runs, last section), against 4200 s / 705 units = 5.96 s allowed by the count in the last section.

## Where the time went

The decks ran `tran 20p` with no maximum step. ngspice then takes the smaller of the output step and a fiftieth of the run as its largest step, so every run was held to 20 ps. A unit gave 6937 time points, which is the run length over 20 ps, so nearly every step was set by the cap and not by the truncation error. With the cap at 40 ps a unit gives 3473 points, and at 80 ps 1777. The decks now take the cap from a parameter (tmax, passed to `tran` as its fourth argument), so a study can change it without editing them.

## Solver settings

The solver study (`azomid solver-study` on the extracted first core, with benches/core_loop.sp and benches/core_step.sp) held each setting against the reference, the first row, which is the decks as they were. For each setting it ran the core loop bench at tt, ss_cold and ff_hot, and the smallest amplitude that toggles VOUT on every one of the last 20 cycles, in 10 mV steps from each state (benches/core_step.sp, one transient per amplitude). The reference is swept from 10 mV up, and the other settings were run at the reference's step and at the step below. A setting was kept when every rest voltage (VI, VM and VX in each state) lies within 1 mV of the reference and the toggle, quiet and release results and the smallest amplitudes are all unchanged. Each unit time is the median of three runs at tt, taken one at a time after the figure runs. The study and both decks were removed with the first core's bench when the second cut replaced that core, and they remain in the history up to commit ea50e9c.

No setting moved a rest voltage by more than 0.01 mV, because the rest voltages are read before the carrier starts. The toggling results are the figures that tell the settings apart.

On the layout as first drawn (extraction of commit b38bddd, run of 24 December 2026, 4 jobs on 8 cores, shared with a layout run):

| Setting | Options | Maxstep | Unit at tt (s) | Ratio | Rest move (mV) | Changed | Kept |
|---|---|---|---|---|---|---|---|
| maxstep 20 ps (as before) | none | 20p | 13.34 | 1.00 | 0.00 | none | yes |
| maxstep 40 ps | none | 40p | 9.41 | 0.71 | 0.00 | none | yes |
| maxstep 80 ps | none | 80p | 4.45 | 0.33 | 0.00 | none | yes |
| maxstep 160 ps | none | 160p | 3.29 | 0.25 | 0.00 | least_high at tt: 60 -> over 60; least_high at ss_cold: 200 -> over 200; least_low at ss_cold: 170 -> over 170 | no |
| reltol 3e-3 | reltol=3e-3 | 20p | 13.19 | 0.99 | 0.00 | none | yes |
| method gear | method=gear | 20p | 14.36 | 1.08 | 0.00 | none | yes |
| maxstep 80 ps, reltol 3e-3 | reltol=3e-3 | 80p | 4.03 | 0.30 | 0.00 | none | yes |
| maxstep 80 ps, method gear | method=gear | 80p | 5.84 | 0.44 | 0.00 | least_high at tt: 60 -> over 60; least_high at ss_cold: 200 -> over 200; least_low at ss_cold: 170 -> over 170 | no |
| maxstep 80 ps, trtol 10 | trtol=10 | 80p | 4.33 | 0.32 | 0.00 | none | yes |

Smallest toggling amplitude of the reference, high/low state (mV): tt 60/40, ss_cold 200/170, ff_hot 40/20

On the present layout (run of 24 December 2026, 7 jobs on 8 cores, shared with other simulations during part of the figure runs):

| Setting | Options | Maxstep | Unit at tt (s) | Ratio | Rest move (mV) | Changed | Kept |
|---|---|---|---|---|---|---|---|
| maxstep 20 ps (as before) | none | 20p | 8.19 | 1.00 | 0.00 | none | yes |
| maxstep 40 ps | none | 40p | 5.22 | 0.64 | 0.00 | none | yes |
| maxstep 80 ps | none | 80p | 2.93 | 0.36 | 0.00 | least_high at ss_cold: 250 -> over 250; least_low at ss_cold: 230 -> over 230; release_25_high at ff_hot: 0 -> 1 | no |
| maxstep 160 ps | none | 160p | 2.41 | 0.29 | 0.00 | toggle_80_high at tt: 1 -> 0; least_high at ss_cold: 250 -> over 250; least_low at ss_cold: 230 -> over 230; release_25_high at ff_hot: 0 -> 1 | no |
| reltol 3e-3 | reltol=3e-3 | 20p | 8.65 | 1.06 | 0.00 | none | yes |
| method gear | method=gear | 20p | 8.42 | 1.03 | 0.00 | none | yes |
| maxstep 80 ps, reltol 3e-3 | reltol=3e-3 | 80p | 2.86 | 0.35 | 0.00 | least_high at ss_cold: 250 -> over 250; least_low at ss_cold: 230 -> over 230; release_25_high at ff_hot: 0 -> 1 | no |
| maxstep 80 ps, method gear | method=gear | 80p | 3.69 | 0.45 | 0.00 | least_high at ss_cold: 250 -> over 250; least_low at ss_cold: 230 -> over 230; release_25_high at ff_hot: 0 -> 1 | no |
| maxstep 80 ps, trtol 10 | trtol=10 | 80p | 2.74 | 0.33 | 0.00 | least_high at ss_cold: 250 -> over 250; least_low at ss_cold: 230 -> over 230 | no |
| maxstep 40 ps, reltol 3e-3 | reltol=3e-3 | 40p | 5.58 | 0.68 | 0.00 | none | yes |
| maxstep 40 ps, trtol 10 | trtol=10 | 40p | 5.34 | 0.65 | 0.00 | none | yes |

Smallest toggling amplitude of the reference, high/low state (mV): tt 70/40, ss_cold 250/230, ff_hot 40/20

A cap of 80 ps kept every figure on the first layout but not on the present one, where ss_cold no longer toggled at the reference's amplitudes and the release at ff_hot went from a miss to a pass. Every setting with the cap at 80 ps or 160 ps fails there. We keep 40 ps, half the step at which a figure moved, and the kit's default options. reltol 3e-3 and trtol 10 gained less than the noise of these timings once the cap was 40 ps, and the gear method was slower at 20 ps and moved figures at 80 ps. signoff/bsamp.toml therefore has no [spice] options, and our own runs read that section too, so that both see the same solver.

## Devices and wire pieces

Magic extracts every finger as a device of its own. The header MPH (160/0.5 um), its cut-off MPC (64/0.13 um) and the reference diode MPB (20/0.5 um) had 32, 16 and 4 fingers, 52 of the 82 MOS devices. They now have 8, 4 and 1 (Hand sizing of bsamp_core, Finger counts, at commit ea50e9c). The second cut removed MPC and MPB and made MPH a switch of 4 fingers.

| | First layout | Present layout |
|---|---|---|
| MOS devices (all instances) | 82 (89) | 43 (50) |
| Wiring resistors | 353 | 228 |
| of which VSS, VX, VC, VDD | 98, 69, 60, 43 | 82, 33, 11, 23 |
| Chain pairs VI-N1, N1-N2, N2-VO, VO-VB1, VB1-VOUT (fF) | 0.59, 0.28, 0.33, 0.28, 0.21 | 0.58, 0.27, 0.30, 0.25, 0.20 |
| Chain nets VI, N1, N2, VO, VB1, VOUT in all (fF) | 22.60, 9.89, 9.21, 9.49, 7.45, 2.90 | 20.30, 10.17, 8.48, 9.01, 7.47, 2.88 |
| Size | 74.60 x 55.27 um, 4124 um2 | 85.76 x 53.80 um, 4613 um2 |
| Wiring capacitance (pex) | 248 fF | 240 fF |
| Unit at 20 ps, reference row of each study | 13.34 s | 8.55 s |

The counts come from `make unit-time`, the chain figures from azomid/coupling.py (then layout/coupling.py), and size and wiring from `make layout` and signoff's pex check. Timed in turn on the same machine with the cap at 80 ps, the present layout's unit took 0.74 of the first layout's (median of five pairs, 0.61 to 0.89).

The header row now holds MPC beside MPH, and it stands on the bias resistors between CIN and CX. A 20 um PMOS finger puts the far end of its P+ active more than 20 um from a well tie below it (LU.a), so that row has a second n-well tie above its drain pads.

Wider supply straps were tried to cut the wire pieces, each with a full extraction, and none is kept:

| Change | Resistors | Chain nets |
|---|---|---|
| Metal4 tracks of VSS, VDD, VX, VDDH, VC and VBP at 600 nm | 228 | VI +0.8 fF |
| the same at 1200 nm | 228 | VI +2.3 fF, 5087 um2 |
| the same at 2400 nm | 241 | VI +5.4 fF, 5704 um2 |
| Metal3 verticals of the supplies at 400 nm | 230 | N1 +0.7, N2 +1.9, VO +1.7 fF |
| VSS and VX tracks at 720 nm | not counted | N1 +0.3, N2 +0.7, VO +0.5, VB1 +1.0 fF, no toggle at ss_cold up to 250 mV |

The extraction turns every strip between two vias into resistors whatever its width, and signoff then joins every terminal of a net to every other, so the count follows the device terminals and not the width. Width only added capacitance to the chain nets.

## Effect on the core figures

The four core rows keep their results at tt, ss_cold and ff_hot: toggle at 80 mV, quiet at 15 mV and two states as before, and the 25 mV release missed at tt from the low state and at ff_hot from both states. The rest voltages and the smallest toggling amplitudes moved (reference rows of the two studies, cap at 20 ps):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VX at rest, high/low state (mV), first layout | 945.0 / 942.6 | 990.4 / 990.0 | 857.2 / 854.6 |
| VX at rest, high/low state (mV), present layout | 940.5 / 937.9 | 989.6 / 989.1 | 848.0 / 844.3 |
| VM at rest, high state (mV), first / present | 478.1 / 475.5 | 494.3 / 493.8 | 435.8 / 430.5 |
| Smallest toggling amplitude, high/low state (mV), first layout | 60 / 40 | 200 / 170 | 40 / 20 |
| Smallest toggling amplitude, high/low state (mV), present layout | 70 / 40 | 250 / 230 | 40 / 20 |

VX fell because the header's mirror now has 20 um fingers. In the kit's model a 20 um PMOS finger needs more gate drive than a 5 um one, so the diode MPB settles at a VSG 30 mV higher (VBP 601 to 571 mV at tt, 656 to 626 mV at ff_hot, operating points of the two extractions), the reference current falls by 5 %, and the header, which mirrors it 8 to 1, passes less. VX falls by 4.7 mV at tt and 6.7 mV at ff_hot, and VM by half of that. Cutting MPC from 16 fingers to 4 moved VX by under 0.4 mV on the schematic. With rref shortened to 9.5 um in a copy of the present extraction, which brings the reference current back, the smallest amplitude from the high state at tt fell from between 64 and 66 mV to between 60 and 62 mV (2 mV steps, 40 ps cap), against 58 to 60 mV on the first layout. So most of the 10 mV step at tt is the reference current. The schematic netlist gives 50 / 30 mV at tt with either finger count.

At ss_cold VX, VM and VI's mean during a burst lie within 2 mV of the first layout's at 170 and 200 mV (reference runs of the two studies), so the header is not the cause there. Copies of the two extractions, run with the 40 ps cap at 170, 200, 230 and 250 mV, point at the supply wiring and at how sensitive the slow corner is:

| Netlist | High state toggles from (mV) | Low state toggles from (mV) |
|---|---|---|
| first layout | 200 | 170 |
| present layout | 250 | 230 |
| present layout, every wiring resistor of VX, VSS, VDD and VC set to 1 mOhm | 200 | 170 |
| present layout, those of VX and VC only | 230 | 200 |
| present layout, those of VX and VSS only | 250 | 230 |
| first layout with 1 fF more on N1 | 230 | 200 |

So the shift comes from the supply wiring as a whole and no one net carries it. These amplitudes lie far above the 60 mV top of the threshold window either way, and the second cut replaces the header and its reference, so we keep the finger counts and record the shift here. The second cut's layout should count its supply wiring at ss_cold from the start.

## Units of the full specification

The count assumes the plan of the later benches: 30 carrier cycles of settling after the state is set (0.5 unit; the first core settled within 62 ns at every corner and state), a threshold bisection from a bracket of 20 % around the prediction to 1 mV, the detect bench's 15 mV and 80 mV cases in one stepped transient per state, the gain sweep and the four SELV codes in one transient each, and faults that run only the row they must fail. Runs of another length count by their simulated time.

| Bench | Row | Runs | Units a corner or sample | Corners or samples | Units |
|---|---|---|---|---|---|
| threshold | threshold | each state: 2 bracket ends and 4 bisection steps of 60 cycles, and a release run of 30 cycles at 80 mV then 40 below | 21.3 | 5 | 107 |
| gain | gain, gain_peak | each state: one run of 5 amplitude steps of 60 cycles (30 to 80 mV) | 11.0 | 5 | 55 |
| selv | selv_monotonic | each state: one run of 4 codes, each a 90-cycle amplitude ramp | 13.0 | 5 | 65 |
| freq | f3db | each state: one run of 4 frequencies above 433 MHz, 60 cycles each | 9.0 | 5 | 45 |
| ook | ook_flag | each state: one 1 us Manchester symbol | 15.4 | 5 | 77 |
| wakeup | wakeup | one run of 1.05 us from standby | 7.6 | 5 | 38 |
| supply | active_current | each state: settling only | 1.0 | 5 | 5 |
| standby | standby, standby_power | settling in standby | 0.5 | 5 | 3 |
| dcbias | bistable | operating points and a DC sweep | 0.2 | 5 | 1 |
| vgen | generator_power | operating points at 4 codes | 0.1 | 5 | 1 |
| detect | detect_mc | each state: 40 cycles at 15 mV, then 20 at 80 mV | 3.0 | 40 | 120 |
| core_loop | the four core rows, until bsamp exists | each state: 2 runs of 288.6 ns and one of 311.7 ns | 12.8 | 3 | 39 |
| fault rfb_short | threshold | each state: 2 bracket ends and the release run | 9.3 | 5 | 47 |
| fault vh_vl_short_threshold | threshold | the same | 9.3 | 5 | 47 |
| fault main_nmos_half | gain | as the gain bench | 11.0 | 5 | 55 |
| fault cutoff_pmos_removed | standby | as the standby bench | 0.5 | 5 | 3 |
| in all | | | | | 705 |

The other faults run no transient (vh_vl_short_lvs is judged by LVS, gain_sign_flip by the prediction check on cached figures).

## CI estimate on 2 cores

| | |
|---|---|
| Unit on the extracted core, tt, one thread, 40 ps cap | 5.34 s |
| Units that 35 minutes on 2 cores allow at that time | 786 |
| Units counted above | 705 |
| Sign-off simulations on 2 cores | 705 x 5.34 s / 2 = 31.4 minutes |

The unit was timed on an 8-core machine with nothing else of ours running, in 13 runs of `azomid unit-time` on the extracted core, one after another, which took 4.67 to 7.67 s (median 5.34 s). The machine is shared, and its speed drifted by half within minutes, so the paired figure is the steadier one: run in turn against the decks and layout as they were (20 ps cap, first layout), the unit took 0.47 of the old one's time (median of seven pairs, 0.38 to 0.55), and the old one took 14.8 s in the same pairs. The estimate assumes the 2-core machine runs a core as fast as this one, and the margin to 35 minutes is only 10 %. bsamp adds the generator to the core, so its unit will be longer, and the second cut measures it on the extracted bsamp. The largest items left are the detect Monte Carlo and the threshold bench. The OOK and wake-up benches can end their run at the flag, which would save about 100 units if the margin shrinks.

## The unit on bsamp of the second cut

benches/unit_time.sp now runs bsamp, with the extracted second-cut bsamp_core inside the schematic of the top cell and of bsamp_vgen, from the high state at tt. The extracted core holds 33 MOS devices, 7 rhigh segments and 277 wiring resistors. Three runs of `make unit-time` one after another on the 8-core machine, with a design review running beside them, took 5.38, 7.89 and 6.13 s.

The threshold bench is the only spec bench on bsamp so far. It takes about 20 units a state (Second cut of bsamp, Threshold bench), so 200 units at the five corners and as many again for the rfb_short fault, which simulates the same row. Once the row runs on the extracted block, at 6.1 s a unit that is 41 minutes of one core, 20 minutes on 2 cores, which leaves 15 minutes of the 35 for the other benches. The count must therefore come down before the remaining benches are added, for instance by a release run that stops stepping once VOUT is quiet.

In `bash .ci/run` on a clean clone held to 2 cores (taskset), with the threshold row and the rfb_short fault still on the schematic, signoff took 480 s, of which 227 s for the spec check and 251 s for the faults, and the unit took 6.82 s. The whole CI run took 541 s.

## The unit on the extracted bsamp

With all three cells drawn, `make unit-time` runs the unit on the flat extracted bsamp (build/extracted/bsamp.spice) alone. With the present sizing the unit took 12.76 s and 15.10 s in two runs of `make second-cut`, each run alone after the study's figures on the 8-core machine.

The generator and the top cell's wiring more than double the unit. The runs below were made one after another with the first sizing of the second cut, by `azomid unit-time` and by scratch calls of the same runner.

| Netlist | Unit (s) |
|---|---|
| extracted bsamp_core inside the schematics of bsamp and bsamp_vgen | 4.64 and 4.98 |
| extracted bsamp_core and bsamp_vgen inside the schematic of bsamp | 10.21 |
| flat extracted bsamp | 14.08 and 14.85 |
| flat extracted bsamp, VSS pieces merged in a scratch copy | 8.59 |

ngspice's own accounting (rusage all) of one unit on the flat bsamp gave 9.2 s of 16.6 s to factoring the matrix and 5.6 s to loading it. The VSS net alone holds 295 of the 531 wiring resistors, since Magic extracts the substrate ties, rings and tracks as one mesh with nothing simplified. Merging its pieces cut the unit by 40 %. A later study found that the layout cannot give that saving (The VSS mesh, below). The KLU solver (`.options klu`) took 6.9 s against 14.6 s for the sparse solver in one pair of units, but the threshold bench on the extracted bsamp then found nothing toggling up to 150 mV at tt, where the sparse solver finds 32 mV, and a shortened copy of the bench had not finished one corner after 10 minutes. The sparse solver is kept.

The threshold bench ends its release run at the first quiet step and settles for 10 cycles in place of 30 (Second cut of bsamp, Threshold bench). The second run of `make second-cut` then gave 100 units for the row at the five corners on the extracted bsamp, counted as each corner's seconds over the unit and with the twelve runs of the study sharing 8 cores, so the count is high (the first gave 104). signoff runs the whole row again for the rfb_short fault, so sign-off takes about 200 units, against the 278 that 35 minutes on 2 cores hold at 15.10 s.

In `bash .ci/run` on a clean clone of afcf813 held to 2 cores (taskset), with a second such run on two other cores beside it, signoff took 1905 s, of which 878 s for the spec check and 1026 s for the rfb_short fault, and the unit took 13.90 s. The whole CI run took 1983 s. That leaves about 10 % of the 35 minutes, so the next benches need the count to come down.

## The gain row in CI

The gain bench adds a 60 mV run of 70 cycles and a staircase of up to six 35-cycle steps in each state, and the main_nmos_half fault reruns the gain row at the five corners, where the planted fault leaves VOUT quiet after the 60 mV step. In `bash .ci/run` on a clean clone at commit 6941282, held to 2 cores by taskset while `make gain` and `make second-cut` ran on the other cores, the runs took these times (from the timestamps of signoff's run folders):

| Part | Time a corner (s) | Wall time (s) |
|---|---|---|
| spec, gain bench | 103 to 136 | about 1000 for the whole spec check |
| spec, threshold bench | 223 to 269 | |
| faults, rfb_short (threshold row) | 219 to 676 | about 1300 for the whole faults check |
| faults, main_nmos_half (gain row) | | done within the first 160 s of the faults check |

signoff ran past the 2100 s of its budget and the run was stopped. The threshold searches under rfb_short were the long pole: at ff_cold and ff_hot the fault's thresholds (48 to 63 mV) lay above the bracket, which then widened straight to 150 mV, and each state took 12 or 13 runs. The bracket now starts at 30 and 62 mV and moves up 32 mV at a time (Second cut of bsamp, Threshold bench). The unit took 16.25 s in the same run.

With that bracket, `bash .ci/run` on a clean clone at commit 9e6f86d, held to 2 cores by taskset with nothing else running, passed the tests and ended signoff with SIGNOFF OPEN and both faults caught. But signoff took 2333 s, so the run failed on the 2100 s budget, and the whole run took 2429 s. The spec check took 1053 s, of which the gain bench 85 to 126 s a corner. The faults check took 1279 s, of which rfb_short's threshold row 298 to 516 s a corner. The overrun was listed in signoff/pending until the cuts of the last section brought signoff back within its budget.

## The VSS mesh

signoff does not simulate Magic's netlist as written. Before a run it removes the inner wire nodes of each net and keeps the device terminals and the ports. Applied to the flat netlist of the CI run at 9e6f86d, that reduction gave the simulated netlist exactly, and it takes VSS from 413 resistors and 263 nodes down to 216 resistors and 69 nodes. The 69 are 56 device terminals (31 NMOS bodies, 12 NMOS sources or drains, 10 rhigh bodies or ends and 3 MIM bottom plates), the port and 12 junctions. Most of the nodes that the reduction removes are the contact rows of the tap and ring strips. Magic also joins the ties, the ring strips and the device bodies to one another through the substrate (13 ohm to 83 kohm), so every tie closes a loop with the metal.

Copies of the simulated netlist with VSS rewired were timed against it in pairs (one rest run and one 60-cycle run at 40 mV at tt on one thread, five pairs, whole-process wall time, on the shared 8-core machine):

| Copy | VSS resistors / nodes | Time against the original, median (range) |
|---|---|---|
| Same network, written out again (noise check) | 216 / 69 | 1.09 (0.81 to 1.23) |
| All VSS pieces merged | 0 / 0 | 0.62 (0.51 to 0.82) |
| Each terminal wired straight to the port | 56 / 57 | 0.67 (0.66 to 0.95) |
| Terminals to their own junction, junctions to the port | 68 / 69 | 0.76 (0.72 to 0.82) |
| Metal4 track and via stacks merged | 158 / 65 | 0.88 (0.73 to 0.98) |
| Substrate links cut | 147 / 64 | 1.00 (0.79 to 1.09) |
| Each tap strip merged | 149 / 66 | 1.06 (0.73 to 1.17) |
| Both rings merged | 167 / 65 | 1.21 (1.11 to 1.28) |

Only a VSS net without loops saves time, and the substrate links keep the loops as long as the ties stay. Three layout trials confirmed it. Shorter group taps left the router without a free column for a VSS pin. Ring side strips without their Metal1 join gave 308 VSS resistors after the reduction, and dropping the second Via3 on VSS pins gave 221, within the spread of Magic's output order. The layout is therefore kept, and the cost is cut in the benches instead. A netlist of our own with a tree-shaped VSS would no longer be the extracted block, so it is not simulated in its place.

## Cost cuts in the threshold bench

The layout could not cut the unit (The VSS mesh), so the threshold bench was made cheaper without changing what it measures (Second cut of bsamp, Threshold bench):

- The release run holds 60 mV for 50 cycles in place of 60, then steps to the threshold from rest and down the listed steps below it, 40 cycles a step in place of 45. It used to walk the whole list from 48 mV.
- Every run settles for 2 cycles in place of 10.
- The low state's bisection starts from a 16 mV bracket around the high state's threshold, four runs in place of five.
- The top of a bracket is run as soon as the bisection comes within a quarter of the bracket's width of it. At ff_hot under the rfb_short fault the high state's search then takes 8 runs in place of 11, with the same figures at ff_hot with and without the fault in copies of the bench.

Instrumented copies of the bench (ngspice's own analysis time after each run and step) showed where the time went before the cuts. At tt, ss_cold and ff_hot on the extracted bsamp, the release runs took 1.20 to 1.37 times as long as the five bisection runs of their state. Run side by side at tt on the same netlist, the old bench took 274.5 s, the bench with the new release run 230.3 s and with 2 cycles of settling as well 226.7 s. At ff_hot under the rfb_short fault, where the bisection of the high state takes 11 runs, the three took 335.9, 319.2 and 295.3 s. Every copy gave the same thresholds and releases as signoff's CI run at 9e6f86d except the release in the low state at ss_cold, 26 mV against 28.

`bash .ci/run` on a clean clone at commit 40f9c33, held to 2 cores by taskset with nothing else running, passed, and signoff ended SIGNOFF OPEN with both faults caught and the gain and threshold rows met at all five corners:

| Part | Time a corner (s) | Wall time (s) |
|---|---|---|
| spec, gain bench | 105 to 134 | 868 for the whole spec check |
| spec, threshold bench | 168 to 240 | |
| faults, rfb_short (threshold row) | 211 to 462 | 1032 for the whole faults check |
| faults, main_nmos_half (gain row) | 28 to 62 | |

signoff took 1901 s against the 2100 s of its budget, down from 2333 s at 9e6f86d, and the whole run took 1994 s. The unit took 14.72 s. The margin is 10 %, so the benches still to come need the equations' prediction to narrow the first bracket, as the plan intends, and the OOK and wake-up benches should end at the flag.

## The count of a CI run

CI no longer reads signoff's seconds. Each bench deck ends by listing its plots (`simulated: tran3 120.092 ns`, `simulated: op1`, then `simulated: end`), under names that no row reads, and `make units` (azomid/unit.py) sums them over signoff's run folders under build/signoff/bsamp, spec and faults: a transient counts its simulated time over 138.57 ns, an operating point 0.025 unit and a DC sweep 0.1, as the table of Units of the full specification counted them. The count fails, with the folder named, where a run has no log, a listed line can't be read, the list has no end line (a run cut short) or it lists fewer transients than ngspice started. CI fails above 600 units; above 450 it passes only while signoff/pending lists azomid:miss:ci_count with the count in its reason, and at or below 450 it fails while that row is listed. The seconds and the cores are printed beside the count and gate nothing.

`bash .ci/run` on a clean clone of main at commit c1b8076, held to 2 cores by taskset, with an empty HOME, while the scratch studies of the cuts below ran on other cores of the 8-core machine, passed: 250 tests, SIGNOFF OPEN with both faults caught, and 316 units. signoff took 2137 s (spec check 1080 s, faults check 1056 s), more than the 2100 s at which the old line would have failed it, and the whole run 2255 s. The table is read from that run's folders. A signoff run of the decks of 3279479 on 6 cores gave the same count at every corner but the one where the first cut below acts (316.7 units in all).

| Bench or fault | tt | ss_cold | ss_hot | ff_cold | ff_hot | Units | Wall time a corner (s) |
|---|---|---|---|---|---|---|---|
| spec, threshold | 20.0 | 22.7 | 18.7 | 22.0 | 23.3 | 106.7 | 198 to 307 |
| spec, gain | 14.0 | 15.1 | 12.8 | 15.1 | 15.1 | 72.2 | 119 to 173 |
| spec, vgen | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.6 | 1 |
| fault rfb_short (threshold row) | 19.3 | 19.3 | 18.0 | 20.0 | 19.1 | 95.7 | 217 to 457 |
| fault main_nmos_half (gain row) | 8.1 | 8.1 | 8.1 | 8.1 | 8.1 | 40.7 | 33 to 71 |
| in all | | | | | | 315.8, counted as 316 | |

The wall times run from the writing of each run's deck to the last write of its log, with runs sharing the 2 cores. Where the units go:

| Kind of run | Runs | Units | Share |
|---|---|---|---|
| Rest, 400 ns at a 1 ns step with no carrier, 2.89 units (threshold and gain, each state, spec and faults) | 40 | 115.5 | 37 % |
| Threshold run from rest, 52 cycles, 0.87 unit | 93 | 80.6 | 26 % |
| Release run, 52 cycles then 40 a step | 19 | 63.8 | 20 % |
| Gain run, 70 cycles then 35 a step | 20 | 54.8 | 17 % |
| Operating points (vgen's codes and each deck's start) | 45 | 1.1 | 0 % |

The rest runs are cheap in seconds, since their step is 1 ns and nothing toggles, so the count weighs them more than the host does: 2137 s on 2 cores is 13.5 core-seconds a counted unit, against 19.14 s for the unit itself in the same run.

`make unit-time` in the same run gave the unit as 19.14 s, and the reference deck (benches/unit_reference.sp, eight inverters of the kit driven at 433 MHz) 1.21 s, a ratio of 15.84. The reference then ran one unit's 60 cycles. Five runs of it, one after another on one core of the 8-core machine with other runs on the other cores, took 1.21 to 1.62 s; four runs of 600 cycles took 11.51 to 13.56 s. The deck now runs 600 cycles, and commit 687d2c3 is the first whose ratio uses it.

### Cuts

Each cut was run at the five corners on the extracted bsamp and its figures held against the run before it. Copies of the project served for the studies; only the first cut is kept.

| Cut | Units saved | Figures with the cut against before | Kept |
|---|---|---|---|
| Threshold bench: no release run where a run from rest at 60 mV or above stayed quiet, since the release run's first 52 cycles are a run from rest at 60 mV and it then prints the bracket end (150 mV) | 0.87 (rfb_short at ff_hot, high state) | every line that the threshold bench prints as a figure (thresholds, rest voltages and currents) is the same in the CI run above as in a signoff run of the decks of 3279479 on the 8-core machine, at the five corners in spec and under rfb_short; at ff_hot under the fault, 63 / 150 mV (rest / release, high state) and 59 / 48 mV (low state). The spec runs have no quiet run at 60 mV or above, so the cut never acts there. Where only an amplitude above 60 mV was run and stayed quiet, as at ff_hot under the fault (62 mV), the cut takes 60 mV as quiet too, as the bisection takes every amplitude below a quiet one | yes |
| Gain bench: 2 cycles of settling before the carrier in place of 10 | 0.27 a corner, 2.7 with the fault | gain_60mv_db unchanged at all five corners; gain_peak_db 22.258 against 22.257 dB at tt; the staircase's gain at 25 mV moved by up to 0.48 dB (ss_cold, high state: 17.168 against 17.643 dB); a signoff run of the spec check on a copy | no |
| Rest point from an operating point with a nodeset on VI in place of the 400 ns run, in both benches | 2.86 a state, 115 in all | at ss_cold and ff_hot the operating point fell into the low state from both starting points, so the high state's figures were those of the low state (threshold from rest at ff_hot 41 against 46 mV, release at ss_cold 26 against 28 mV, gain at 60 mV at ss_cold 18.285 against 18.267 dB); at tt, ss_hot and ff_cold the rest voltages agreed within 0.002 mV and the thresholds were the same; a signoff run of the spec check on a copy | no |
| Shorter rest run | 1.44 a state at 200 ns | at ss_cold VI settles slowly: VI - VM was 7.12, 4.98, 4.47 and 4.45 mV at 100, 200, 400 and 800 ns in the high state, and -7.20, -5.00, -4.49 and -4.48 mV in the low state (a scratch run of the gain deck's rest for 4 us), so a rest of 200 ns moves the rest voltages by 0.5 mV and every later run starts elsewhere | no, not run as a bench |

The faults already run at the least cost that fails their rows: main_nmos_half leaves VOUT quiet at 60 mV, so its gain runs stop after the first 70 cycles, and signoff runs each fault's row at the five corners, which the project can't narrow. The searches already stop when their answer is known: the release run at the first quiet step, the gain staircase at the first quiet step, and the bisection at 1 mV.

### The full specification

The rows not built yet, counted with the run shapes of the plan (Units of the full specification) and the measured cost of the runs above. The plan's column assumed 30 cycles of settling a state (0.5 unit); the benches built so far rest for 400 ns (2.89 units), and the last column counts that.

| Bench or fault | Row | Runs | Plan (units) | With 0.5 unit of settling | With the present 400 ns rest |
|---|---|---|---|---|---|
| supply | active_current | each state: settling | 5 | 5.0 | 28.9 |
| supply, carrier | idd_sig1 (no row) | each state: 60 cycles at 80 mV after the rest | | 10.0 | 10.0 |
| standby | standby, standby_power | settling in standby | 3 | 2.5 | 14.4 |
| dcbias | bistable | an operating point and two DC sweeps | 1 | 1.1 | 1.1 |
| detect | detect_mc | a sample, each state: settling, 40 cycles at 15 mV, 20 at 80 mV; 40 samples | 120 | 120.0 | 310.9 |
| ook | ook_flag | each state: settling, one 1 us symbol | 77 | 77.2 | 101.0 |
| wakeup | wakeup | settling in standby, 1.05 us | 38 | 40.4 | 52.3 |
| selv | selv_monotonic | each state: settling, 4 codes of 90 cycles | 65 | 65.0 | 88.9 |
| freq | f3db | each state: settling, 4 frequencies of 60 cycles | 45 | 45.0 | 68.9 |
| fault cutoff_pmos_removed | standby | as standby | 3 | 2.5 | 14.4 |
| fault vh_vl_short_threshold | threshold | as rfb_short, measured above | 47 | 95.7 | 95.7 |
| CACE check | one parameter at one corner | the vgen bench at ss_cold | | 0.1 | 0.1 |
| still to come | | | 404 | 464.5 | 786.6 |
| built, measured above | | | | 315.8 | 315.8 |
| in all | | | | 780 | 1102 |

The CACE check runs outside signoff, so its folder must be added to `make units` when it is built. The vh_vl_short_threshold fault counts as rfb_short; where the fault puts the threshold below the bracket, its search widens down to 5 mV and costs a few runs more.

Against the line, at the 13.5 core-seconds a counted unit of the CI run above and at the unit of 19.14 s:

| Count | Units | Sign-off on 2 cores at 13.5 s | at 19.14 s |
|---|---|---|---|
| built today | 316 | 36 min (2137 s measured) | 50 min |
| target | 450 | 51 min | 72 min |
| gate | 600 | 68 min | 96 min |
| full specification, 0.5 unit of settling | 780 | 88 min | 124 min |
| full specification, 400 ns rest | 1102 | 124 min | 176 min |

The whole CI run adds about 2 minutes of set-up and tests to sign-off (2255 s in all above), so 60 minutes of CI on 2 cores hold about 515 counted units at 13.5 s and 364 at 19.14 s. The count built today lies within the target, so signoff/pending lists no ci_count row. The full specification does not fit the gate with the cuts named in the plan, and these cuts would bring it down, with what each would cost:

| Cut | Units saved | What it costs in the figures |
|---|---|---|
| The threshold bisection from the equations' prediction with a bracket of 4 mV, in spec and in both threshold faults | about 65 (about 5 runs of 0.87 unit a corner, 15 corners) | none where the prediction holds; each miss of the bracket costs its moves |
| OOK and wake-up runs end at the flag | about 70, if the flag comes within 400 ns | none: the figure is the flag's time |
| New benches settle in 30 cycles in place of 400 ns | 322 (the difference of the last two columns) | at ss_cold VI is still 2.7 mV from its rest after 100 ns (43 cycles), so each bench must show that its figure holds with the shorter settling |
| The gain and threshold benches settle in 30 cycles | 96 | moves the rest voltages at ss_cold by about 3 mV and every threshold and gain run that starts from them; not taken |
| detect samples start from the typical rest point and settle 30 cycles | included in the row above | the sample's offset moves VI by several mV (4 mV one sigma), so the settling must be shown per sample |

With the bracket, the flag and the new benches settling in 30 cycles the count comes to about 645, still above the gate. Below 600 it needs the present benches' rest shortened too, which moves figures at ss_cold, or a bench whose rest point is found without 400 ns of simulation and without losing the high state, as the operating point did. The detect bench is the largest item in either column and should be built with its own count of a sample.

### The detect row

The detect bench (Detect Monte Carlo of bsamp, The detect bench) starts each state within a fraction of a mV of its own rest, so it settles for 10 cycles, not 400 ns, and it ends its 80 mV phase once VOUT has toggled for 20 cycles in a row. A clean sample counts 3.7 units, against 3.0 in the plan's table and 7.8 with the present 400 ns rest, and the row's 40 samples 148.4 units. The 80 cycles at 15 mV that every crossing is counted over are 72 % of it.

`bash .ci/run` on a clean clone of commit 8acddaf, held to 2 cores by taskset with an empty HOME, while a 200-sample run of the same bench on 4 other cores and a study on 3 more shared the 8-core machine, counted 465 units (threshold 106.7, gain 72.1, vgen 0.5, detect 148.4, rfb_short 95.7, main_nmos_half 40.7). signoff took 3491 s (spec check 2353 s, faults check 1137 s), and the unit took 16.69 s against 9.51 s for the reference deck, a ratio of 1.76 where the run at 00a8a7f gave 1.68. The whole run took 67 minutes. Both the seconds and the ratio are high because the run shared the machine, so they say nothing of the 60 minutes that .ci/run must hold on 2 cores of its own. The count lies above the target of 450 and below the gate of 600, so signoff/pending lists azomid:miss:ci_count with it. Since commit 15534cd each state takes its own VM from three operating points of 1 ps before its run. `signoff run signoff/bsamp.toml --only spec -j 2` at that commit counted 148.3 units for the row and 179.4 for the other spec rows, so with the faults' 136.4 units of the run above the count stays at 465.
