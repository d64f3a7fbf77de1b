# Second cut of bsamp

The second cut replaces the first core's current-limiting header and bias reference with a header that is only a switch, forward-biases the chain's PMOS from an n-well divider, adds RB from VI to VM beside RFB, strengthens the sub amplifier, and takes VH, VM and VL from the tracking generator bsamp_vgen. bsamp holds bsamp_core and bsamp_vgen. The sizes and their hand sums are in the note Hand sizing of the second cut. All three cells are drawn, clean in DRC and LVS and extracted with parasitics "rc", and signoff holds the threshold and area rows to the extracted bsamp.

## Layout

The three cell scripts in layout/ hold only a floorplan each. layout/draw.py holds what they share: the SG13_dev PCells of the MOS devices, ties, rhigh segments and MIM capacitors, the placement of rows, the resistor bank and the stacks above it, and the router. A floorplan lists its MOS groups left to right (each group one diffusion island with its own tie), the rows of its resistor bank, the stacks of capacitors that stand on the bank, and the Metal4 tracks of its routing channel. The router gives each pin a Metal3 column and each net a channel track, and the supplies land with a second Via3 where a column has room. Nets that the top cell joins run their track out to the side of the cell that faces the other cell.

| Cell | Size (um) | Area (um2) | Floorplan |
|---|---|---|---|
| bsamp_core | 69.52 x 64.73 | 4500 | MA1 at the left edge, the chain in stage order, the header switch above the channel, CIN, CFB and CX on the resistor bank |
| bsamp_vgen | 40.65 x 40.21 | 1634 | SELV inverters in a well on VDD, the NMOS switches and cut-off, the code fingers and the replica PMOS in one well on NW ringed by substrate ties, the replica NMOS at the right edge, RG and the source resistors in the bank, CH and CL on it |
| bsamp | 119.81 x 65.92 | 7898 | bsamp_vgen on the left, bsamp_core on the right |

Sizes are from `make layout` and the areas from signoff's lvs check, which gives 7898.5 um2 for bsamp against the area row's 12000 um2.

- bsamp_core is the drawing of the schematic cut with one change. Its nets that the top cell joins (VDD, VSS, VX, NW, STBY, STBY_N, VH, VM and VL) now run their tracks to the left side, which takes six more tracks and makes the cell 1.93 um taller. Its chain wiring is in the table Wiring of the chain below.
- In bsamp_vgen the replica uses MA1's finger widths (1 um NMOS, 2 um PMOS), L of 0.13 um and orientation. No dummies stand beside MA1 or the replica yet.
- bsamp places bsamp_vgen left of bsamp_core with the row bases level, so that the replica's NMOS faces MA1's NMOS 10.3 um away. The generator is raised by 0.32 um to bring its tracks onto the core's track grid. The nine joined nets cross the gap on Metal4 stubs, each to a Metal3 column of its own, and a stub never reaches a column where another net's stub starts at nearly the same height. Every port of bsamp and the inner nets VI, VO, VH, VL, VM and VX are labelled in the top cell.

tests/test_draw.py holds a placed device's box, strips and pins against its PCell, joins two pins through the router and checks by connectivity that the route ends on both (and that the check sees a break when the track is removed), and checks that the generator's NW well stands apart from the VDD well inside a ring of substrate ties.

## Threshold bench

benches/threshold.sp runs on bsamp and prints vth_mv four times, once for each state's threshold from rest and once for each state's release.

- Each state is set with .ic on VI at VM plus or minus Va. A first run of 400 ns with no carrier finds the rest point, which is the .ic of every later run.
- A run settles for 10 carrier cycles and then holds one amplitude for 50 cycles. VOUT toggles when it crosses VDD/2 in both directions in each of the last 20 cycles.
- The 20 cycles are judged on two grids half a period apart, and an edge type passes when every cycle of either grid holds one. An edge that sits near a cycle boundary of one grid can land on either side of it from one cycle to the next, which leaves one cycle empty and the next with two edges although the loop toggles on every cycle. The same edge lies mid-cycle in the other grid. A missed cycle leaves two periods between edges, which empties a cycle of each grid.
- The threshold from rest is found by bisection to 1 mV. The bracket starts at 28 and 44 mV and widens to 5 or 150 mV when the threshold lies outside it. Where nothing up to 150 mV toggles, or 5 mV already does, the bracket end is printed and the log says so.
- The release run holds 80 mV for 60 cycles and then steps down through 60, 48, 40, 35, 31, 28, 26, 25, 24 and 20 mV, 45 cycles a step. The release is the last step that still toggles. Where 80 mV does not toggle, 150 is printed. The run pauses at the end of each step (ngspice's stop and resume) and ends at the first step that no longer toggles, since later steps cannot change the result. Steps of 25 cycles after a hold of 40 were tried first. They left VI's mean too little time to settle after each step (about 20 cycles on the schematic), and the release at ss_hot and ff_hot moved by 4 mV between the two lengths.
- The bench also prints the rest voltages of VI, VM, VX and NW, Va as (VH - VL)/2 and the mean supply current over the last 100 ns of the first run, for each state.

tests/test_threshold.py runs the bench on a stand-in for bsamp, a Schmitt trigger whose hysteresis is set to a known amplitude, and checks the bisection just above and just below it, the widened bracket at both ends, the bracket ends, and that a missing or garbled waveform fails the run. A second stand-in delays the trigger's output so that its edges sit on the cycle boundaries of one grid or the other near 34 and 35 mV. Judged on one grid, its release read 40 mV for a hysteresis of 33.4 mV, and on two it reads 35 mV.

A normal search takes six runs of 60 cycles in each state (two bracket ends and four bisection steps) and a release run of at most 520 cycles. With a release of 31 mV the release run ends after 340 cycles, settling included. On the extracted bsamp before the present sizing, one corner on one thread took 7.6 minutes at tt with 30 cycles of settling and the whole release run, 6.0 minutes with the release run ended early, and 5.3 minutes with 10 cycles of settling as well, four corners running at once (`signoff sim signoff/bsamp.toml threshold --corner tt`). The figures at tt, ss_hot and ff_hot were the same in all three.

## Figures

The tables below are written by `make second-cut`, which runs the threshold bench itself through Azomid's ngspice runner with the kit's corner sections. signoff runs the same deck on the same schematic netlists for the threshold row's schematic item.

<!-- second-cut figures -->
<!-- generated by `make second-cut` at commit 585e5ea; do not edit by hand -->

### Extracted bsamp beside its schematic

Run: `make second-cut`, benches/threshold.sp on build/extracted/bsamp.spice (signoff extract, parasitics rc, flat) and, in parentheses, on the schematic netlists build/netlist/bsamp.spice, bsamp_core.spice and bsamp_vgen.spice, at the 5 corners of the row and tt at 0.9 V, on 8 cores with one ngspice thread each. The verdicts below the table are over the row's corners only.

| Corner | State | Va (mV) | VI - VM (mV) | VM (mV) | VX (mV) | NW (mV) | Threshold from rest (mV) | Release (mV) | Current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | high | 43.6 (45.0) | +18.9 (+19.6) | 545.0 (548.5) | 990.6 (996.8) | 594.9 (598.1) | 35 (33) | 40 (35) | 65.9 (69.8) |
| tt | low | 43.6 (45.0) | -19.7 (-20.5) | 544.9 (548.4) | 990.5 (996.8) | 594.9 (598.1) | 42 (37) | 40 (35) | 66.2 (70.2) |
| ss_cold | high | 18.0 (18.2) | +4.9 (+5.0) | 536.4 (537.2) | 997.5 (999.1) | 598.7 (599.5) | 46 (28) | 40 (26) | 16.3 (16.6) |
| ss_cold | low | 18.0 (18.2) | -5.0 (-5.2) | 536.3 (537.2) | 997.6 (999.1) | 598.7 (599.5) | 45 (34) | 40 (26) | 15.9 (16.3) |
| ss_hot | high | 36.9 (37.8) | +15.1 (+15.6) | 543.0 (545.4) | 992.9 (997.3) | 599.4 (601.7) | 39 (33) | 40 (31) | 45.8 (47.8) |
| ss_hot | low | 36.9 (37.8) | -16.1 (-16.6) | 542.8 (545.3) | 992.6 (997.1) | 599.0 (601.4) | 42 (34) | 40 (31) | 47.8 (50.0) |
| ff_cold | high | 50.6 (52.9) | +22.6 (+23.7) | 546.3 (551.6) | 986.7 (996.2) | 592.9 (597.7) | 35 (35) | 40 (40) | 100.2 (108.7) |
| ff_cold | low | 50.7 (52.9) | -23.5 (-24.7) | 546.5 (551.6) | 987.4 (996.4) | 593.3 (597.8) | 44 (41) | 40 (40) | 95.1 (102.8) |
| ff_hot | high | 67.9 (71.7) | +30.6 (+32.4) | 550.1 (558.9) | 977.3 (993.1) | 589.4 (597.6) | 45 (46) | 48 (40) | 167.9 (184.8) |
| ff_hot | low | 68.0 (71.6) | -32.1 (-34.0) | 550.2 (558.8) | 977.8 (993.2) | 589.5 (597.5) | 48 (47) | 48 (40) | 164.5 (182.0) |
| tt at 0.9 V | high | 26.9 (27.5) | +10.6 (+10.9) | 493.1 (494.9) | 894.8 (898.0) | 537.2 (538.8) | 35 (29) | 31 (28) | 33.3 (34.4) |
| tt at 0.9 V | low | 26.9 (27.5) | -10.3 (-10.6) | 493.0 (494.8) | 894.6 (897.9) | 537.1 (538.8) | 37 (29) | 31 (28) | 34.4 (35.7) |

Extracted: Thresholds span 35 to 48 mV, inside the row's 25 to 60 mV and outside the target of 30 to 42 mV. The greatest current at rest is 167.9 uA against 300 uA.

Schematic: Thresholds span 26 to 47 mV, inside the row's 25 to 60 mV and outside the target of 30 to 42 mV. The greatest current at rest is 184.8 uA against 300 uA.

### Wiring of the chain

Run: `python3 -m azomid.coupling build/extracted/bsamp.spice`. The schematic carries no wiring, so its figures are all 0.

| Net | Wiring (fF) | to VSS (fF) | to VDD (fF) | to VX (fF) |
|---|---|---|---|---|
| VI | 20.68 | 10.71 | 1.46 | 2.51 |
| N1 | 10.46 | 5.65 | 0.00 | 3.10 |
| N2 | 11.08 | 4.85 | 0.00 | 3.91 |
| VO | 11.53 | 7.04 | 1.16 | 1.53 |
| VB1 | 11.33 | 3.30 | 3.14 | 3.11 |
| VOUT | 3.33 | 0.71 | 1.12 | 0.00 |

### Time

One transient unit on build/extracted/bsamp.spice took 15.10 s (`azomid unit-time`, run alone after the figures). The threshold bench took 260 to 408 s a corner on the extracted bsamp, 100 units at the 5 corners, and signoff runs the row again at every corner for the rfb_short fault, 200 units in all. The runs shared the cores with each other, so these counts are high. The budget of 35 minutes on 2 cores holds 278 units of this length.

<!-- end of second-cut figures -->

## What the figures show

- On the extracted bsamp every threshold, from rest and at release, lies between 35 and 48 mV at the five corners, inside the row's 25 to 60 mV. The threshold row therefore holds on the extracted block and gates CI. The plan's target of 30 to 42 mV is missed at ss_cold (46/45 mV from rest) and ff_hot (45/48 mV from rest, 48 mV at release).
- On the schematic the thresholds span 26 to 47 mV. ss_cold moves most with extraction, from 28/34 to 46/45 mV from rest and from 26 to 40 mV at release. The other corners move by 0 to 9 mV.
- The low state's threshold from rest lies 2 to 7 mV above the high state's at tt, ss_cold, ss_hot and ff_cold on the extracted block.
- At tt and 0.9 V each state's threshold from rest is 35 and 37 mV on the extracted block, above the 27.4 mV that the offset budget asks (Hand sizing of the second cut, Offset between VM and MA1).
- The greatest current at rest is 168 uA at ff_hot on the extracted block, against 300 uA.
- VX rests 22 mV below VDD at ff_hot on the extracted block, against 7 mV on the schematic and the 10 mV for which the plan sizes the header switch. VM follows VX, so the generator keeps tracking, but the drop is listed (azomid:miss:header_drop) until the VX and VDD wiring is measured apart from MPH.
- VI, the input of the chain, carries 20.7 fF of wiring, about twice as much as each of N1 to VB1. Half of it is to VSS.

## Extraction at ss_cold

The first sizing (msp 4 um, RG 4.9 um, rsp and rsn 4.35 and 4.725 um) gave 41/53 mV from rest at ss_cold with the extracted core, and after the 80 mV burst the loop no longer toggled on every cycle at 60 mV, so its release read 80 mV. On the extracted bsamp, judged on one grid, it read 41/51 mV from rest and 80/40 mV at release.

The release run showed why. While the loop toggles, VI's mean lies halfway between VM and the mean of VS, since RB and RFB are its only DC paths. VS carries the carrier from VI through CFB and the edges of VO through the gate overlap of msp and msn. In a run of the schematic at ss_cold with the extracted wiring added as capacitors on VI, N1, N2, VO, VB1 and VS (18, 10, 11, 12, 12 and 18 fF), VS swung 130 mV peak to peak at 60 mV, against the 25 mV between VH and VL. msp and msn switch with VO and so rectify that swing. With msp at 4 um the mean of VS rose 2 to 3 mV above VH and VI's mean settled 5 to 7 mV above VM. N1's mean then lay about 120 mV below MA2's switching point, and at 35 mV MA2 no longer pulled N2 low. The pull is toward the high state from either state, which is why both releases failed. A narrower msp balances the two clamps at ss_cold. The mean of VI - VM over the last 20 cycles of each release step (low state, extracted core inside the schematic of bsamp, RG 4.9 um, scratch runs of the release alone):

| msp (um) | 60 mV | 48 mV | 40 mV | 35 mV |
|---|---|---|---|---|
| 4.0 | +4.8 | +6.1 | +6.7 | +5.8, no longer toggles |
| 2.0 | +1.0 | +1.3 | +1.6 | +2.0 |
| 1.75 | +0.4 | +0.6 | +0.6 | +0.6 |
| 1.5 | -0.1 | -0.2 | -0.4 | -0.8 |

The rectified pull had also raised the threshold at tt and 0.9 V, which fell from 33/31 to 23/25 mV on the schematic with msp at 1.5 um. RG and the replica's degeneration were lengthened to restore it (Hand sizing of the second cut, Generator).

These were tried first at ss_cold, on the schematic with the same added capacitors, where the first sizing read 75/44 mV from rest and 48/48 mV at release. None reached the row at release.

| Change | From rest (mV) | Release (mV) |
|---|---|---|
| msp's n-well on NW | 58/56 | 60/150 |
| RB and RFB at 30 um | 51/50 | 60/60 |
| MA2 and MA3 twice as wide | 52/52 | 60/60 |
| CFB at 2 to 5 um a side | 51 to 58 | 60 to 150 |
| 300 fF on VS | 41/44 | 35/35 |

300 fF on VS helped but costs about 200 um2 of MIM. CFB at 10 to 20 um a side changed nothing.

## Judging window and the carrier's phase

The study also found a fault of the bench. The 20 judged cycles of a run began at the carrier's upward zero crossing, and at ss_cold VOUT rose 0.90 to 0.99 of a period after that crossing on the extracted core, moving later as the amplitude fell. When a rising edge drifted across the start of a judged cycle, one cycle was left without a rising edge, and the step was judged not to toggle although the loop toggled on every cycle. In a scratch copy of the bench with the judged cycles moved by half a period, the first sizing's extracted core read 34/37 mV from rest and 48/48 mV at release at ss_cold, against 41/53 and 80/80 mV, so part of that sizing's miss was this artifact. The bench now judges on both grids (Threshold bench, above).

Near the threshold the criterion is also not always monotonic in amplitude on the extracted netlist, since a run that toggles may drop an edge at a slightly larger amplitude. The bisection then lands somewhere in that band. Runs of the extracted core at tt and 0.9 V in scratch variants of the first sizing gave 47/28 and 37/47 mV for sizes whose schematic figures differed by 1 to 2 mV.
