# Second cut of bsamp

The second cut replaces the first core's current-limiting header and bias reference with a header that is only a switch, forward-biases the chain's PMOS from an n-well divider, adds RB from VI to VM beside RFB, strengthens the sub amplifier, and takes VH, VM and VL from the tracking generator bsamp_vgen. bsamp holds bsamp_core and bsamp_vgen. The sizes and their hand sums are in the note Hand sizing of the second cut. All three cells are drawn, clean in DRC and LVS and extracted with parasitics "rc", and signoff holds the threshold and area rows to the extracted bsamp.

## Layout

The three cell scripts in layout/ hold only a floorplan each. layout/draw.py holds what they share: the SG13_dev PCells of the MOS devices, ties, rhigh segments and MIM capacitors, the placement of rows, the resistor bank and the stacks above it, and the router. A floorplan lists its MOS groups left to right (each group one diffusion island with its own tie), the rows of its resistor bank, the stacks of capacitors that stand on the bank, and the Metal4 tracks of its routing channel. The router gives each pin a Metal3 column and each net a channel track, and the supplies land with a second Via3 where a column has room. Nets that the top cell joins run their track out to the side of the cell that faces the other cell.

| Cell | Size (um) | Area (um2) | Floorplan |
|---|---|---|---|
| bsamp_core | 70.00 x 68.80 | 4816 | MA1 at the left edge, the chain in stage order, the header switch above the channel, CIN, CFB and CX on the resistor bank |
| bsamp_vgen | 40.65 x 40.21 | 1634 | SELV inverters in a well on VDD, the NMOS switches and cut-off, the code fingers and the replica PMOS in one well on NW ringed by substrate ties, the replica NMOS at the right edge, RG and the source resistors in the bank, CH and CL on it |
| bsamp | 119.33 x 70.00 | 8354 | bsamp_vgen on the left, bsamp_core on the right |

Sizes are from `make layout` and the areas from signoff's lvs check, which gives 8353.7 um2 for bsamp against the area row's 12000 um2. The legs of the sub amplifier that the gain work added (report Gain of bsamp) take two rows of the core's resistor bank, and bsamp grew from 7898.5 um2 with them.

- bsamp_core is the drawing of the schematic cut with one change. Its nets that the top cell joins (VDD, VSS, VX, NW, STBY, STBY_N, VH, VM and VL) now run their tracks to the left side, which takes six more tracks and makes the cell 1.93 um taller. Its chain wiring is in the table Wiring of the chain below.
- In bsamp_vgen the replica uses MA1's finger widths (1 um NMOS, 2 um PMOS), L of 0.13 um and orientation. No dummies stand beside MA1 or the replica yet.
- bsamp places bsamp_vgen left of bsamp_core with the row bases level, so that the replica's NMOS faces MA1's NMOS 10.3 um away. The generator is raised by 0.32 um to bring its tracks onto the core's track grid. The nine joined nets cross the gap on Metal4 stubs, each to a Metal3 column of its own, and a stub never reaches a column where another net's stub starts at nearly the same height. Every port of bsamp and the inner nets VI, VO, VH, VL, VM and VX are labelled in the top cell.

layout/draw.py loads the kit's PCell library with a temp folder of its own. The library writes its preprocessed PCell code under one fixed name in the temp folder and deletes it once loaded, and in a CI run at af0cad2 the rfb_short fault's build failed on the missing file while signoff built both faults side by side. tests/test_draw.py checks that the library loads with a folder of that name standing in the shared temp folder.

tests/test_draw.py holds a placed device's box, strips and pins against its PCell, joins two pins through the router and checks by connectivity that the route ends on both (and that the check sees a break when the track is removed), and checks that the generator's NW well stands apart from the VDD well inside a ring of substrate ties.

## Threshold bench

benches/threshold.sp runs on bsamp and prints vth_mv four times, once for each state's threshold from rest and once for each state's release.

- Each state is set with .ic on VI at VM plus or minus Va. A first run of 400 ns with no carrier finds the rest point, which is the .ic of every later run.
- A run settles for 2 carrier cycles and then holds one amplitude for 50 cycles. It starts from the rest point, since the .ic holds VI at the first run's end and the operating point puts every other node at rest with it. VOUT toggles when it crosses VDD/2 in both directions in each of the last 20 cycles.
- The 20 cycles are judged on two grids half a period apart, and an edge type passes when every cycle of either grid holds one. An edge that sits near a cycle boundary of one grid can land on either side of it from one cycle to the next, which leaves one cycle empty and the next with two edges although the loop toggles on every cycle. The same edge lies mid-cycle in the other grid. A missed cycle leaves two periods between edges, which empties a cycle of each grid.
- The threshold from rest is found by bisection to 1 mV. The bracket starts at 30 and 62 mV, which holds every threshold from rest of the present sizing at the five corners and most of those under the rfb_short fault, and an end is run only once the bisection has narrowed to it, so a threshold inside the bracket takes five runs. The low state's threshold has lain within 5 mV of the high state's at every corner so far, with or without the rfb_short fault, so its bracket is 16 mV wide, from 8 mV below the high state's threshold, and takes four runs. Where the top fails, the bracket moves up by its width at a time, at most to 150 mV, and where the bottom toggles it widens down to 5 mV. A new end is again run last, except that the top is run as soon as the bisection has climbed to within a quarter of the bracket's width of it, since faults and the slow crossings put thresholds above the bracket (63 mV under rfb_short at ff_hot, 78 mV at ss -20 C and 0.9 V). That saves three runs where the top fails and costs one where a threshold lies in the top quarter and the top toggles. Where nothing up to 150 mV toggles, or 5 mV already does, the bracket end is printed and the log says so.
- The release run holds 60 mV for 50 cycles, steps to the threshold just found from rest, and then steps down through those of 48, 40, 35, 31, 28, 26, 25, 24 and 20 mV that lie below it, 40 cycles a step. The release is the last step that still toggles. The threshold from rest comes first because a loop that toggles there from rest usually keeps toggling there once it toggles. Where it falls quiet there, the release lies above the threshold from rest, and the run is repeated through the whole list from 48 mV, as the schematic at tt and 0.9 V needed in the low state (below). Where the first step of that list is quiet too, 60 is printed and the log says so. Where 60 mV does not toggle, 150 is printed, which fails the row as the rest search would. The run pauses at the end of each step (ngspice's stop and resume) and ends at the first step that no longer toggles, since later steps cannot change the result.
- Steps of 25 cycles after a hold of 40 were tried first. They left VI's mean too little time to settle after each step (about 20 cycles on the schematic), and the release at ss_hot and ff_hot moved by 4 mV between the two lengths. Steps of 40 cycles, 20 to settle and 20 judged, gave the same figures as 45 at the five corners on the extracted bsamp (below).
- The bench also prints the rest voltages of VI, VM, VX and NW, Va as (VH - VL)/2 and the mean supply current over the last 100 ns of the first run, for each state.

tests/test_threshold.py runs the bench on a stand-in for bsamp, a Schmitt trigger whose hysteresis is set to a known amplitude, and checks the bisection just above and just below it, the widened bracket at both ends, a low state whose threshold lies 24 mV above or below the high state's, the bracket ends, and that a missing or garbled waveform fails the run. For the release run the stand-in's hysteresis is changed after the rest runs, down to 0.8 times, where the run must step down the list to 28 mV, up to 1.1 times, where the threshold from rest falls quiet and the whole list gives 40 mV, and up to 1.5 times, where 48 mV falls quiet too and 60 is printed. A second stand-in delays the trigger's output so that its edges sit near the cycle boundaries of one grid or the other at 34 mV. Judged on one grid, in a copy of the bench, it read 35 mV both from rest and at release for a hysteresis of 33.4 mV, and on two grids it reads 34 mV.

A normal search takes five runs of 52 cycles in the high state, four in the low state, and in each state a release run of at most 452 cycles, settling included. Until the gain work (report Gain of bsamp) it ran both ends of a 16 mV bracket first, widened straight to 150 mV, and started the release run at 80 mV. A version in between ran the ends last but still widened straight to 150 mV. Under the rfb_short fault the thresholds lie at 37 to 63 mV, so that version took 12 or 13 runs in each state at ff_cold and ff_hot, and signoff took about 2360 s on 2 cores in a CI run on a clean clone, over the 2100 s of its budget. The release run then held 60 mV for 60 cycles and stepped through the whole list from 48 mV, 45 cycles a step, so that with a release of 31 mV it ended after 340 cycles. The present one ends after 212 cycles there when the threshold from rest is 36 mV. On the extracted bsamp before the present sizing, one corner on one thread took 7.6 minutes at tt with 30 cycles of settling and the whole release run, 6.0 minutes with the release run ended early, and 5.3 minutes with 10 cycles of settling as well, four corners running at once (`signoff sim signoff/bsamp.toml threshold --corner tt`). The figures at tt, ss_hot and ff_hot were the same in all three.

The present release run was checked against signoff's run in CI at commit 9e6f86d by running copies of the bench on the same extracted netlists at the five corners. Every threshold from rest and every release came out the same except the release in the low state at ss_cold, 26 mV against 28. A copy that stepped from 60 mV straight to the largest listed step at or below the threshold from rest gave the same 26 mV with steps of 45 or of 40 cycles, so the path down moves that figure by one step and the step length does not. Settling for 2 cycles in place of 10 then left every figure as it was at the five corners, and at tt and ff_hot under the rfb_short fault.

## Figures

The tables below are written by `make second-cut`, which runs the threshold bench itself through Azomid's ngspice runner with the kit's corner sections. signoff runs the same deck on the same schematic netlists for the threshold row's schematic item.

<!-- second-cut figures -->
<!-- generated by `make second-cut` at commit 5424653; do not edit by hand -->

### Extracted bsamp beside its schematic

Run: `make second-cut`, benches/threshold.sp on build/extracted/bsamp.spice (signoff extract, parasitics rc, flat) and, in parentheses, on the schematic netlists build/netlist/bsamp.spice, bsamp_core.spice and bsamp_vgen.spice, at the 5 corners of the row and tt at 0.9 V, on 4 cores with one ngspice thread each. The verdicts below the table are over the row's corners only.

| Corner | State | Va (mV) | VI - VM (mV) | VM (mV) | VX (mV) | NW (mV) | Threshold from rest (mV) | Release (mV) | Current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | high | 52.3 (54.1) | +18.2 (+18.9) | 546.9 (550.6) | 990.5 (996.8) | 594.9 (598.1) | 36 (33) | 31 (31) | 65.3 (69.2) |
| tt | low | 52.2 (54.0) | -19.0 (-19.9) | 546.6 (550.4) | 990.3 (996.7) | 594.8 (598.1) | 35 (31) | 31 (31) | 66.9 (71.1) |
| ss_cold | high | 21.8 (22.1) | +4.5 (+4.6) | 537.1 (538.0) | 997.5 (999.1) | 598.7 (599.5) | 36 (28) | 28 (25) | 16.0 (16.3) |
| ss_cold | low | 21.8 (22.1) | -4.5 (-4.6) | 537.1 (538.0) | 997.5 (999.1) | 598.6 (599.5) | 36 (28) | 26 (25) | 16.2 (16.7) |
| ss_hot | high | 44.4 (45.6) | +14.4 (+15.0) | 544.7 (547.2) | 992.9 (997.3) | 599.4 (601.7) | 39 (34) | 35 (31) | 45.4 (47.3) |
| ss_hot | low | 44.3 (45.5) | -15.5 (-16.0) | 544.4 (547.0) | 992.5 (997.1) | 598.9 (601.4) | 35 (29) | 35 (29) | 48.0 (50.3) |
| ff_cold | high | 60.5 (63.4) | +21.7 (+22.9) | 548.4 (553.9) | 986.7 (996.2) | 592.9 (597.7) | 36 (35) | 28 (31) | 99.2 (107.4) |
| ff_cold | low | 60.6 (63.3) | -22.8 (-24.1) | 548.4 (553.8) | 987.0 (996.3) | 593.1 (597.8) | 37 (35) | 28 (31) | 96.5 (104.7) |
| ff_hot | high | 81.2 (85.9) | +29.4 (+31.3) | 553.1 (562.2) | 977.3 (993.2) | 589.5 (597.7) | 46 (46) | 28 (35) | 165.5 (181.8) |
| ff_hot | low | 81.1 (85.7) | -31.1 (-33.2) | 552.6 (561.8) | 977.0 (993.0) | 589.2 (597.5) | 41 (39) | 28 (35) | 167.2 (185.9) |
| tt at 0.9 V | high | 32.4 (33.1) | +10.0 (+10.4) | 494.4 (496.2) | 894.8 (898.0) | 537.2 (538.8) | 34 (29) | 34 (28) | 32.9 (34.1) |
| tt at 0.9 V | low | 32.4 (33.2) | -9.6 (-10.0) | 494.1 (496.1) | 894.5 (897.9) | 537.0 (538.7) | 31 (25) | 31 (28) | 34.7 (36.0) |

Extracted: Thresholds span 26 to 46 mV, inside the row's 25 to 60 mV and outside the target of 30 to 42 mV. The greatest current at rest is 167.2 uA against 300 uA.

Schematic: Thresholds span 25 to 46 mV, inside the row's 25 to 60 mV and outside the target of 30 to 42 mV. The greatest current at rest is 185.9 uA against 300 uA.

### Wiring of the chain

Run: `python3 -m azomid.coupling build/extracted/bsamp.spice`. The schematic carries no wiring, so its figures are all 0.

| Net | Wiring (fF) | to VSS (fF) | to VDD (fF) | to VX (fF) |
|---|---|---|---|---|
| VI | 21.71 | 11.00 | 1.46 | 2.51 |
| N1 | 10.46 | 5.66 | 0.00 | 3.10 |
| N2 | 11.08 | 4.84 | 0.00 | 3.91 |
| VO | 11.53 | 7.04 | 1.16 | 1.53 |
| VB1 | 11.27 | 3.31 | 3.14 | 3.11 |
| VOUT | 3.33 | 0.71 | 1.12 | 0.00 |

### Time

One transient unit on build/extracted/bsamp.spice took 13.88 s (`azomid unit-time`, run after the figures, when no run of this command shares the cores). The threshold bench took 175 to 250 s a corner on the extracted bsamp, 79 units at the 5 corners, and signoff runs the row again at every corner for the rfb_short fault, 157 units in all. The runs shared the cores with each other, so these counts are high. The budget of 35 minutes on 2 cores holds 303 units of this length.

<!-- end of second-cut figures -->

## What the figures show

The figures above are those of the sizing after the gain work (report Gain of bsamp), which added the sub amplifier's legs, shortened RB and RFB to 10 um and lengthened RG and rsn.

- On the extracted bsamp every threshold, from rest and at release, lies between 28 and 46 mV at the five corners, inside the row's 25 to 60 mV. The plan's target of 30 to 42 mV is missed at ff_hot (46 mV from rest in the high state) and by the releases of 28 mV at ss_cold, ff_cold and ff_hot.
- On the extracted block the release lies 0 to 18 mV below the threshold from rest. On the schematic at tt and 0.9 V it lies 3 mV above it in the low state. A loop whose VI mean stays near MA1's switching point while it toggles keeps toggling at a smaller amplitude, and the gain work centred that mean.
- On the schematic the thresholds span 26 to 46 mV. ss_cold moves most with extraction, from 28/28 to 36/36 mV from rest.
- The two states' thresholds from rest lie within 5 mV of each other at every corner on the extracted block.
- At tt and 0.9 V the thresholds from rest are 34 and 31 mV on the extracted block, above the 27.4 mV that the offset budget asks (Hand sizing of the second cut, Offset between VM and MA1).
- The greatest current at rest is 167 uA at ff_hot on the extracted block, against 300 uA.
- VX rests 23 mV below VDD at ff_hot on the extracted block, against 7 mV on the schematic and the 10 mV for which the plan sizes the header switch. VM follows VX, so the generator keeps tracking, but the drop is listed (azomid:miss:header_drop) until the VX and VDD wiring is measured apart from MPH.
- The table was made at 5424653 with the present threshold bench. Against the bench of 6941282, which stepped down the whole list from 48 mV after 60 cycles at 60 mV, only releases moved. On the extracted block the low state's release fell from 28 to 26 mV at ss_cold and from 35 to 31 mV at tt and 0.9 V, and the high state's from 35 to 34 mV at tt and 0.9 V. On the schematic the releases at ss_cold fell from 26 to 25 mV and the low state's at ss_hot from 31 to 29 mV. The release therefore depends on the path down by up to 4 mV. At tt and 0.9 V the old path fell quiet at 31 mV after toggling at 35, where the new one, stepping straight from 60 to 31 mV, still toggles. The schematic at tt and 0.9 V fell quiet at its threshold from rest, 25 mV, in the low state, and the whole list then gave 28 mV, as before.
- `make gain` shared the machine with this run of `make second-cut`, four cores each, so its times are high.
- VI, the input of the chain, carries 21.7 fF of wiring, about twice as much as each of N1 to VB1. Half of it is to VSS.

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
