# First view of bsamp_core after extraction

bsamp_core is the first hand-sized core, drawn by layout/bsamp_core.py. Its sizing note, Hand sizing of bsamp_core, was replaced by the second cut's and stands in the history of doc/reports/core_hand_sizing.md up to commit ea50e9c. This view is of the layout as first drawn (commit b38bddd), 74.60 x 55.27 um (4124 um2) with 248 fF of wiring in the extraction, and drc, lvs and pex passed in `signoff run signoff/bsamp.toml`. The header's fingers were cut later to shorten the transient unit, which moved some of the figures below (Transient unit time and the CI budget, Effect on the core figures).

The figures below come from one run of `bash .ci/run` on a clean clone of main with an empty HOME (signoff 1.6c, ngspice 45, 8 cores), which ended SIGNOFF OPEN. The core loop bench (benches/core_loop.sp) ran on the extracted netlist with parasitics "rc", with VH and VL from bench sources at VM ± 15 mV and VM from a 2/4 um replica of MA1 on VX.

## Core rows

The four rows are our own and stretch, so they gate nothing until the whole BSAMP exists.

| Row | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_toggle_80 | an 80 mV carrier toggles VOUT on each of the last 20 cycles, from both states | 1 | 0 | 1 |
| core_quiet_15 | a 15 mV carrier makes no VOUT crossing from its onset, from both states | 1 | 1 | 1 |
| core_two_states | VI rests on each side of VM, with VOUT on opposite rails | 1 | 1 | 1 |
| core_release_25 | after 30 cycles at 80 mV, 25 mV leaves VOUT quiet over the last 20 of 40 cycles, from both states | 0 | 1 | 0 |

## Figures in each state

| Figure | tt, high | tt, low | ss_cold, high | ss_cold, low | ff_hot, high | ff_hot, low |
|---|---|---|---|---|---|---|
| VI at rest (mV) | 492.4 | 461.7 | 509.0 | 479.0 | 450.5 | 419.3 |
| VM at rest (mV) | 478.1 | 476.7 | 494.3 | 494.0 | 435.8 | 434.3 |
| VX at rest (mV) | 945.0 | 942.6 | 990.4 | 990.0 | 857.2 | 854.6 |
| toggles at 80 mV | 1 | 1 | 0 | 0 | 1 | 1 |
| crossings at 15 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| quiet at 25 mV after 80 mV | 1 | 0 | 1 | 1 | 0 | 0 |

VI rests 14.3 to 15.0 mV from VM in each state, as the hand sum gives, since no DC flows in RFB. At ff_hot VM moves by 1.5 mV between the states because VX does.

## The slow corner

At ss_cold the extracted core toggles at 80 mV from neither state. The schematic netlist toggled there from the low state and missed from the high state. The first layout ran the chain's nets side by side in a routing channel, with 8 to 10 fF between consecutive stages, and after extraction it toggled at no corner. Adding those capacitors to the schematic reproduced the loss, and 2 fF a pair was still harmless. The present layout keeps every pair of consecutive chain nets under 0.6 fF (azomid/coupling.py, then in layout/, on the extracted netlist), so what remains at ss_cold is the wiring and junction capacitance of each chain net to the supplies, about 6 to 9 fF, against stages whose own capacitance is of the same order.

Scratch sweeps of the same deck with the carrier stepped from 20 to 80 mV in 10 mV steps and then 100 mV (and on to 300 mV at ss_cold) give the smallest amplitude that toggled on every cycle. They were not committed, and the threshold bench of a later part replaces them.

| Corner | schematic, high | schematic, low | extracted, high | extracted, low |
|---|---|---|---|---|
| tt | 50 | 30 | 60 | 40 |
| ss_cold | 100 | 70 | 200 | 200 |
| ss_hot | 50 | 50 | 80 | 60 |
| ff_cold | 40 | 30 | 50 | 30 |
| ff_hot | 30 | 20 or less | 30 | 20 or less |

Amplitudes are in mV at VIN. Above 100 mV the steps at ss_cold were 120, 140, 160, 200, 250 and 300 mV, so its extracted figure lies between 160 and 200 mV.

The window that the threshold row asks for, 25 to 60 mV at every corner, is therefore missed at both ends by this hand sizing: the fast corners toggle near 20 to 30 mV from the low state and ss_cold needs far more than 60 mV. Sizing the chain for ss_cold with the wiring load counted is the work of the equations and the yield loop.

## Issue cases seen on the core

After an 80 mV burst, a 25 mV carrier kept VOUT toggling on every cycle at tt from the low state and at ff_hot from both states, below the threshold that either state shows from rest. The threshold bench must therefore also step down from a toggling carrier. A 15 mV carrier crossed VOUT from no state at any of the three corners.

## Time of one transient unit

One transient unit, 60 carrier cycles at 433 MHz (138.6 ns), took 19.4 s on the extracted bsamp_core at tt with one ngspice thread (`make unit-time`, benches/unit_time.sp, on the 8-core machine of this run, 19.6 s on a second run). The first layout's extraction had 182 wiring resistors and took 9.9 s. The present one has 353.

The full specification was then expected to need about 560 units (325 for the five corners, 80 for the 40-sample Monte Carlo, 155 for the faults). At 19.4 s a unit that is 3.0 hours of one core, 90 minutes on 2 cores, against 35 minutes for signoff in CI, so the line was listed as missed. The unit was brought back within the budget by a larger time-step cap and fewer header fingers, and the units were counted again bench by bench (Transient unit time and the CI budget).

This run of `bash .ci/run` took 7 minutes on 8 cores, of which the tests took 3.6 minutes and the spec check 3.1 minutes. A second clean run held to two cores with taskset took 551 s, with 3.3 minutes of tests and 5.6 minutes of spec check.
