# Design equations of bsamp

The equations in azomid/equations.py turn the device tables, the passives and the sizing into the figures that the BSAMP's rows depend on, at any corner of the specification and at another supply. `azomid predict --corner NAME [--vdd V]` prints them, one line a figure, in about 6 s a corner on one core. `make equations` holds them against ngspice on the schematic of bsamp at the five corners of the binding rows and at tt and 0.9 V, and writes the table at the end of this note.

## Devices

Every current comes from the device tables (Device tables of the lv MOS devices) at the device's own VSB, so the chain's and the replica's PMOS see their n-well on NW and the replica's NMOS its source resistor. For speed, each device kind and length is resampled once onto a grid of 10 mV in VDS and 50 mV in VSB by the tables' own pchip interpolation, and a lookup is then linear between grid points. tests/test_equations.py holds the resampled current against the table within 1 % at three points.

- Below the tables' 50 mV of VDS, the current follows the EKV form F(xf) - F(xf - VDS/UT), with the forward inversion level from gm/ID in saturation, n UT from the greatest gm/ID, and the table's own drain-induced barrier lowering taken out. A direct operating point at 10 mV agrees within 15 % in weak and in strong inversion at ss_cold (the test's limit).
- Below VGS = 0 the current falls on with the slope of its first 50 mV.
- The drawn width is multiplied by the finger table's ratio at the device's finger width, VGS and VSB (Device tables of the lv MOS devices, Finger table). Without it, MA2's 3 um NMOS finger and the sub amplifier's 4.8 um msn would be a third to a half too weak at ss_cold (the table's ratios at 2 and 4 um there are 1.35 and 1.82). With the ratio taken at VSB = 0 only (the figures of this report at commit 9069b93), the low state's rest point at ss_cold came out at -4.14 mV against ngspice's -4.63 mV, and with the VSB axis it comes out at -4.82 mV. tests/test_equations.py holds the sub amplifier's two branches at ss_cold against an ngspice operating point of its own devices, within 10 %.

## Stages and rails

Each inverter stage's switching point is the input at which both devices, each with VGS = VDS, carry the same current, on its rail (VX, or VDD for the buffer's second stage) with its PMOS well on NW or VDD. Its gain is (gm_n + gm_p)/(gds_n + gds_p) there, and its output pole takes its own drain capacitance, the gates of the next stage with their Miller capacitance at the carrier, or the gates of the sub amplifier and the buffer, or the 20 fF of VOUT.

NW is VX times the lower leg of the rhigh divider over both legs. VX is VDD less the drop across MPH at the current that VX carries, found in each stable state together with the generator, since the chain's current and the replica's both follow VX. MPH's triode margin is its overdrive (threshold by linear extrapolation at the greatest gm, 50 mV of VDS, its well 0.2 V above its source) less its drop. The lesser margin over the states is printed, from 408 mV at ss_cold to 584 mV at ff_hot over the five corners, so MPH stays deep in triode at every one of them.

## Generator

The replica's PMOS fingers hang on VX through rsp with their wells on NW, its NMOS fingers on VSS through rsn, and its gates on VM between the two RG. The equations solve for the current I_rep at which the PMOS side and the NMOS side agree on VM. Then VH = VM + I_rep RGH, VL = VM - I_rep RGL, and Va = I_rep RG. The code fingers are counted with their switches taken as wires. Va at the four codes is 40.8, 56.6, 66.4 and 73.5 mV at tt (high state's rails).

The systematic offset is VM less MA1's switching point at each state's rails, 1.9 mV at tt and 3.3 mV at ff_hot. Its one-sigma comes from the sensitivity of that difference to each device's current (MA1's two devices and the replica's fingers of the code), found by moving each current by 0.1 %, and from the kit's four draws on each device. It is printed three ways: delvto alone (3.49 mV at tt and 0.9 V), all four draws with one draw a device as on the schematic (3.73 mV), and all four with one draw a finger as on the extracted netlist (3.57 mV). One draw a finger halves the spread of the length draw of MA1's six-finger NMOS, and a 2 nm length draw there moves its current by 3.6 %, half as much as its threshold draw.

## Bias points

The loop is the chain's DC transfer, the sub amplifier's, and the divider of RFB and RB between VS and VM. The sub amplifier is solved with its legs and cut-offs, loaded by RFB and RB. Its intersections with VI = VI are found on a scan between VL and VH and refined, and one is stable where the loop gain is below one. The real sizing gives two stable points and one unstable point near MA1's switching point. With VH shorted to VL it gives one, at VM. With RFB shorted, the stable points move out to VM + 31.5 and VM - 33.6 mV at tt, not to VM plus and minus Va (56.6 mV), because RB alone now loads VS and the sub amplifier's legs drop the rest. tests/test_equations.py holds VS with RFB shorted at tt against an ngspice operating point of the sub amplifier's devices loaded by RB, within 10 %.

## Threshold, release and gain

- The share of the carrier at VI is found from the nodal equations of VI and VS at the carrier: CIN against MA1's gate with its Miller capacitance, RB to VM, and CFB and RFB to VS, which the sub amplifier holds only through its leg. It is 0.87 at ff_hot and 0.95 at ss_cold.
- The threshold from rest is found in time, since at ss_cold the chain's stages sit far from their switching points at rest and the small-signal gain at 433 MHz does not say whether they come out in half a period. The loop's fast part is stepped by implicit Euler at 64 steps a cycle under a carrier of amplitude A at VI. The chain's three nodes each have a lumped capacitance (own drains, the next gates and twice their gate-drain capacitance). VS is a node of its own, driven by the sub amplifier's two branches (tabulated once on a grid of VS and VO), by RFB from VI, by CFB from VI and by the gate-drain overlap of msp and msn from VO, and VI takes CFB's share of VS's swing. VI's slow mean stays at the rest point. The threshold at VI is the least A for which VO crosses the buffer's switching point both ways in the third cycle, and the threshold at VIN divides it by the share. The amplitude beyond the distance from rest to the switching point is printed as the speed term: about 4 mV at ff_hot, 10 mV at tt and 25 mV at ss_cold.
- While the loop toggles, VI's mean follows VS's mean through RB and RFB, and VS's mean is not the middle of its two levels. Each edge of VO kicks VS through the overlap of msp and msn, and the two branches, which differ in strength, do not take those kicks back equally. A mean holds where the divider's share of VS's mean, with the fast part run at that mean, gives it back. From VM the mean drifts toward the first such point on the side where the run pushes it, which is stable, and the equations find it by stepping out from VM and bisecting. The loop has released where it stops toggling on the way. At 60 mV at tt they put VI's mean 2.8 mV above VM, where ngspice's gain bench reads 4.6 mV from the high state and 1.7 mV from the low state over its judged cycles, the two still moving toward each other. The release is the least amplitude at which the loop still toggles at its settled mean, so it is the release for good, after any time.
- The gain uses the specification's definition. For a rail-to-rail VOUT high for a share D of each period, pi/4 times its carrier component is (VDD/2) sin(pi D), and D is the share of the settled run's last cycle with VO above the buffer's switching point. Below the threshold from rest the loop stays quiet, and the gain is printed at the gain bench's floor.

## Current

The active current is the sum of the chain's and the buffer's stage currents at each stable state's nodes, the replica's and the divider's, from VDD. The greater state is printed.

## What the equations leave out

- Wiring and junction capacitance of the extracted netlist. The comparison runs on the schematic only.
- The lower gate capacitance of multi-finger devices (12 to 18 % in two to four fingers).
- The drop across the code switches and the cut-offs of the generator, and the footer mb2f of the buffer's second stage, all taken as wires.
- Capacitance at VS beyond CFB and the sub amplifier's own drains, and the change of msp's and msn's gate-drain capacitance over VO's swing (the equations take it at mid supply).
- Resistor mismatch, since the kit gives none.

## Misses

The equations stay within 25 % (3 dB for the gain) of ngspice in 103 of 108 figures. All five misses are releases: ss_cold in both states (48.7 against 25 mV), ss_hot in the low state (37.2 against 29 mV) and tt at 0.9 V in both states (35.8 against 28 mV).

The threshold bench's release is the last step of 40 cycles that still toggles, and near the release VI's mean is still drifting at the end of a step. The section Release held below holds each amplitude for 250 cycles instead. There the loop still toggles after 250 cycles at 33 mV at tt, 28 mV at ss_cold, 34 mV at ss_hot and 30 mV at tt and 0.9 V, and is quiet by then at 31, 25, 31 and 28 mV, with VI's mean back at its high rest. So the bench reads the release up to 5 mV below the amplitude at which the loop stops for good. The equations' release, which is the latter, lies 9 to 16 % above the bracket that the held runs give at tt, 10 to 20 % at ss_hot and 19 to 28 % at tt and 0.9 V.

ss_cold is a miss on either reading (48.7 mV against 25 to 28 mV). At 60 mV the equations put VI's mean 6.3 mV above VM there and VOUT high for 40 % of each period, where the held runs leave the mean 3.2 and 4.4 mV above VM at 30 and 28 mV. The likely cause is that the sub amplifier's branches in the equations take VO's kicks back more unevenly than in ngspice at the slow cold corner, so the loop drifts out of toggling at a larger amplitude. This was not run down further. The same drift costs 0.4 dB of the gain at 60 mV there (17.94 against 18.36 dB). Each miss is listed in signoff/pending as azomid:miss:FIGURE:CORNER with both values, and tests/test_comparison.py keeps it as a case that is expected to fail and fails the run once it passes.

The thresholds from rest come out 4 to 15 % above ngspice at every corner.

Three earlier forms of the equations were run with `make equations`. The first (commit 9aaedf9) held VS at its two static levels and took VI's mean from the share of each period that VI spent above the switching point. It kept VI's mean within 1.5 mV of VM at 60 mV, and its releases missed at tt and at ff_cold (22.3 and 21.7 against 31 mV). The second (commit 05e3ee7) had VS as a node as now but moved the mean by a fixed number of halving steps toward its target, which left it short of settled near the release, and took the finger table at VSB = 0. It missed only at ss_cold (35.2 against 25 mV). The third (commit 9069b93) found the settled mean as now, still with the finger table at VSB = 0, and missed at the same five places, with ss_cold at 41.3 mV.

## Tests

tests/test_equations.py holds each equation at one point against a hand sum from the tables (a stage's gain, the current balance at a switching point, Va against I_rep times the rhigh formula, NW, the header's drop, the share at VI at 1 MHz, the offset's sensitivity and its delvto sigma) or against an ngspice operating point (the current below 50 mV of VDS, the finger ratio, the sub amplifier's branches and VS with RFB shorted), and checks the cases at the limits: the header just inside and just past triode, an amplitude 3 % below and above the threshold from rest and 5 % below and 2 % above the release, one stable point with VH shorted to VL and wider points with RFB shorted, the greater and lesser state in both orders, and missing tables, a garbled sizing, an unknown corner and the kit name nokit. The planted fault tests/faults/gain_sign_flip.patch turns gm_n + gm_p into gm_n - gm_p, and the stage gain test must fail on a copy with it. tests/test_comparison.py holds every figure against tests/cases/equations/ngspice.csv, which `make equations` writes with the digest of the sizing and the benches, so a new sizing fails until the figures are made again.

<!-- equations figures -->
<!-- generated by `make equations` at commit 45d222f; do not edit by hand -->

### Equations beside ngspice

Run: `make equations`, `azomid predict` at each corner beside ngspice on the schematic netlists of bsamp, bsamp_core and bsamp_vgen written from the sizing (benches/threshold.sp, benches/gain.sp and a deck of the five stages with each input tied to its output on ngspice's own VX and NW of the high state), on 6 cores with one ngspice thread each, at the five corners of the binding rows and at tt and 0.9 V (tt_0v9, the supply of the detect row without its mismatch). ngspice's figures are cached under 8b23e5fcfbab5ced, the digest of the sizing and the benches. A gain more than 3 dB and any other figure more than 25 % from ngspice is a miss.

| Corner | Figure | Equations | ngspice | Difference | Verdict |
|---|---|---|---|---|---|
| tt | switching point of MA1 | 549.1 mV | 549.1 mV | +0.0 % | within |
| tt | switching point of MA2 | 539.3 mV | 539.7 mV | -0.1 % | within |
| tt | switching point of MA3 | 545.7 mV | 545.9 mV | -0.0 % | within |
| tt | switching point of the buffer's first stage | 549.1 mV | 549.1 mV | +0.0 % | within |
| tt | switching point of the buffer's second stage | 510.2 mV | 510.2 mV | -0.0 % | within |
| tt | NW | 598 mV | 598.1 mV | -0.0 % | within |
| tt | VX, high state | 996.7 mV | 996.8 mV | -0.0 % | within |
| tt | VX, low state | 996.6 mV | 996.7 mV | -0.0 % | within |
| tt | Va | 56.59 mV | 54.12 mV | +4.6 % | within |
| tt | stable point, VI - VM, high state | 20.41 mV | 18.92 mV | +7.9 % | within |
| tt | stable point, VI - VM, low state | -21.38 mV | -19.91 mV | -7.4 % | within |
| tt | threshold from rest, high state | 35.8 mV | 33 mV | +8.5 % | within |
| tt | threshold from rest, low state | 32.47 mV | 31 mV | +4.7 % | within |
| tt | release after a burst, high state | 36.06 mV | 31 mV | +16.3 % | within |
| tt | release after a burst, low state | 36.06 mV | 31 mV | +16.3 % | within |
| tt | active current with no input, greater state | 70.05 uA | 71.07 uA | -1.4 % | within |
| tt | gain at 60 mV, high state | 18.37 dB | 18.33 dB | +0.04 dB | within |
| tt | gain at 60 mV, low state | 18.37 dB | 18.38 dB | -0.01 dB | within |
| ss_cold | switching point of MA1 | 537.6 mV | 537.6 mV | -0.0 % | within |
| ss_cold | switching point of MA2 | 528.2 mV | 528.7 mV | -0.1 % | within |
| ss_cold | switching point of MA3 | 534.3 mV | 534.6 mV | -0.1 % | within |
| ss_cold | switching point of the buffer's first stage | 537.6 mV | 537.6 mV | -0.0 % | within |
| ss_cold | switching point of the buffer's second stage | 499.8 mV | 499.8 mV | -0.0 % | within |
| ss_cold | NW | 599.5 mV | 599.5 mV | -0.0 % | within |
| ss_cold | VX, high state | 999.1 mV | 999.1 mV | -0.0 % | within |
| ss_cold | VX, low state | 999.1 mV | 999.1 mV | -0.0 % | within |
| ss_cold | Va | 22.67 mV | 22.1 mV | +2.6 % | within |
| ss_cold | stable point, VI - VM, high state | 4.816 mV | 4.618 mV | +4.3 % | within |
| ss_cold | stable point, VI - VM, low state | -4.824 mV | -4.633 mV | -4.1 % | within |
| ss_cold | threshold from rest, high state | 32.19 mV | 28 mV | +15.0 % | within |
| ss_cold | threshold from rest, low state | 32 mV | 28 mV | +14.3 % | within |
| ss_cold | release after a burst, high state | 48.72 mV | 25 mV | +94.9 % | **miss** |
| ss_cold | release after a burst, low state | 48.72 mV | 25 mV | +94.9 % | **miss** |
| ss_cold | active current with no input, greater state | 16.65 uA | 16.65 uA | -0.0 % | within |
| ss_cold | gain at 60 mV, high state | 17.94 dB | 18.36 dB | -0.42 dB | within |
| ss_cold | gain at 60 mV, low state | 17.94 dB | 18.36 dB | -0.42 dB | within |
| ss_hot | switching point of MA1 | 544.9 mV | 544.6 mV | +0.1 % | within |
| ss_hot | switching point of MA2 | 533.7 mV | 533.8 mV | -0.0 % | within |
| ss_hot | switching point of MA3 | 540.8 mV | 540.7 mV | +0.0 % | within |
| ss_hot | switching point of the buffer's first stage | 544.9 mV | 544.6 mV | +0.1 % | within |
| ss_hot | switching point of the buffer's second stage | 504.8 mV | 504.8 mV | -0.0 % | within |
| ss_hot | NW | 598.3 mV | 601.7 mV | -0.6 % | within |
| ss_hot | VX, high state | 997.1 mV | 997.3 mV | -0.0 % | within |
| ss_hot | VX, low state | 996.9 mV | 997.1 mV | -0.0 % | within |
| ss_hot | Va | 47.74 mV | 45.58 mV | +4.7 % | within |
| ss_hot | stable point, VI - VM, high state | 16.12 mV | 14.95 mV | +7.8 % | within |
| ss_hot | stable point, VI - VM, low state | -17.12 mV | -16.04 mV | -6.7 % | within |
| ss_hot | threshold from rest, high state | 37.54 mV | 34 mV | +10.4 % | within |
| ss_hot | threshold from rest, low state | 30.13 mV | 29 mV | +3.9 % | within |
| ss_hot | release after a burst, high state | 37.23 mV | 31 mV | +20.1 % | within |
| ss_hot | release after a burst, low state | 37.23 mV | 29 mV | +28.4 % | **miss** |
| ss_hot | active current with no input, greater state | 50.37 uA | 50.26 uA | +0.2 % | within |
| ss_hot | gain at 60 mV, high state | 18.3 dB | 18.3 dB | +0.00 dB | within |
| ss_hot | gain at 60 mV, low state | 18.3 dB | 18.36 dB | -0.06 dB | within |
| ff_cold | switching point of MA1 | 553.6 mV | 553.5 mV | +0.0 % | within |
| ff_cold | switching point of MA2 | 544.8 mV | 545.1 mV | -0.1 % | within |
| ff_cold | switching point of MA3 | 550.5 mV | 550.7 mV | -0.0 % | within |
| ff_cold | switching point of the buffer's first stage | 553.6 mV | 553.5 mV | +0.0 % | within |
| ff_cold | switching point of the buffer's second stage | 515.5 mV | 515.5 mV | -0.0 % | within |
| ff_cold | NW | 597.7 mV | 597.7 mV | -0.0 % | within |
| ff_cold | VX, high state | 996.1 mV | 996.2 mV | -0.0 % | within |
| ff_cold | VX, low state | 996.2 mV | 996.3 mV | -0.0 % | within |
| ff_cold | Va | 66.39 mV | 63.39 mV | +4.7 % | within |
| ff_cold | stable point, VI - VM, high state | 24.76 mV | 22.9 mV | +8.1 % | within |
| ff_cold | stable point, VI - VM, low state | -26 mV | -24.07 mV | -8.0 % | within |
| ff_cold | threshold from rest, high state | 36.33 mV | 35 mV | +3.8 % | within |
| ff_cold | threshold from rest, low state | 36.59 mV | 35 mV | +4.5 % | within |
| ff_cold | release after a burst, high state | 34.26 mV | 31 mV | +10.5 % | within |
| ff_cold | release after a burst, low state | 34.26 mV | 31 mV | +10.5 % | within |
| ff_cold | active current with no input, greater state | 104.3 uA | 107.4 uA | -2.9 % | within |
| ff_cold | gain at 60 mV, high state | 18.42 dB | 18.37 dB | +0.04 dB | within |
| ff_cold | gain at 60 mV, low state | 18.42 dB | 18.39 dB | +0.02 dB | within |
| ff_hot | switching point of MA1 | 558.8 mV | 558.6 mV | +0.0 % | within |
| ff_hot | switching point of MA2 | 548.4 mV | 548.6 mV | -0.0 % | within |
| ff_hot | switching point of MA3 | 554.9 mV | 554.9 mV | -0.0 % | within |
| ff_hot | switching point of the buffer's first stage | 558.8 mV | 558.6 mV | +0.0 % | within |
| ff_hot | switching point of the buffer's second stage | 517.7 mV | 517.7 mV | -0.0 % | within |
| ff_hot | NW | 595.7 mV | 597.7 mV | -0.3 % | within |
| ff_hot | VX, high state | 992.9 mV | 993.2 mV | -0.0 % | within |
| ff_hot | VX, low state | 992.7 mV | 993 mV | -0.0 % | within |
| ff_hot | Va | 90.69 mV | 85.89 mV | +5.6 % | within |
| ff_hot | stable point, VI - VM, high state | 33.91 mV | 31.29 mV | +8.4 % | within |
| ff_hot | stable point, VI - VM, low state | -36.16 mV | -33.23 mV | -8.8 % | within |
| ff_hot | threshold from rest, high state | 47.69 mV | 46 mV | +3.7 % | within |
| ff_hot | threshold from rest, low state | 43.41 mV | 39 mV | +11.3 % | within |
| ff_hot | release after a burst, high state | 37.87 mV | 35 mV | +8.2 % | within |
| ff_hot | release after a burst, low state | 37.87 mV | 35 mV | +8.2 % | within |
| ff_hot | active current with no input, greater state | 182.6 uA | 185.9 uA | -1.8 % | within |
| ff_hot | gain at 60 mV, high state | 18.42 dB | 18.36 dB | +0.06 dB | within |
| ff_hot | gain at 60 mV, low state | 18.42 dB | 18.38 dB | +0.04 dB | within |
| tt_0v9 | switching point of MA1 | 495.2 mV | 494.9 mV | +0.0 % | within |
| tt_0v9 | switching point of MA2 | 486.2 mV | 486.3 mV | -0.0 % | within |
| tt_0v9 | switching point of MA3 | 492 mV | 492 mV | +0.0 % | within |
| tt_0v9 | switching point of the buffer's first stage | 495.2 mV | 494.9 mV | +0.0 % | within |
| tt_0v9 | switching point of the buffer's second stage | 459.5 mV | 459.4 mV | +0.0 % | within |
| tt_0v9 | NW | 538.7 mV | 538.8 mV | -0.0 % | within |
| tt_0v9 | VX, high state | 897.9 mV | 898 mV | -0.0 % | within |
| tt_0v9 | VX, low state | 897.8 mV | 897.9 mV | -0.0 % | within |
| tt_0v9 | Va | 34.59 mV | 33.14 mV | +4.4 % | within |
| tt_0v9 | stable point, VI - VM, high state | 11.26 mV | 10.39 mV | +8.4 % | within |
| tt_0v9 | stable point, VI - VM, low state | -10.67 mV | -9.968 mV | -7.1 % | within |
| tt_0v9 | threshold from rest, high state | 32.58 mV | 29 mV | +12.4 % | within |
| tt_0v9 | threshold from rest, low state | 26.06 mV | 25 mV | +4.3 % | within |
| tt_0v9 | release after a burst, high state | 35.83 mV | 28 mV | +28.0 % | **miss** |
| tt_0v9 | release after a burst, low state | 35.83 mV | 28 mV | +28.0 % | **miss** |
| tt_0v9 | active current with no input, greater state | 36.1 uA | 36.04 uA | +0.2 % | within |
| tt_0v9 | gain at 60 mV, high state | 17.36 dB | 17.4 dB | -0.04 dB | within |
| tt_0v9 | gain at 60 mV, low state | 17.36 dB | 17.43 dB | -0.07 dB | within |

5 of 108 figures miss. Each is listed in signoff/pending:

- azomid:miss:vth_release_high_mv:ss_cold
- azomid:miss:vth_release_low_mv:ss_cold
- azomid:miss:vth_release_low_mv:ss_hot
- azomid:miss:vth_release_high_mv:tt_0v9
- azomid:miss:vth_release_low_mv:tt_0v9

### Release held

Run: the same command, benches/release_hold.sp on the same netlists: 60 mV for 50 cycles from the high state, then one amplitude for 250 cycles, judged over the last 20 (VOUT crossing VDD/2 both ways) with VI's mean over the same 20 cycles.

| Corner | Amplitude held (mV) | Toggles after 250 cycles | VI - VM then (mV) | Release of the equations (mV) |
|---|---|---|---|---|
| tt | 31 | no | +18.4 | 36.1 |
| tt | 33 | yes | +12.1 | 36.1 |
| tt | 36 | yes | +8.5 | 36.1 |
| ss_cold | 25 | no | +4.3 | 48.7 |
| ss_cold | 28 | yes | +4.4 | 48.7 |
| ss_cold | 30 | yes | +3.2 | 48.7 |
| ss_hot | 31 | no | +13.9 | 37.2 |
| ss_hot | 34 | yes | +8.5 | 37.2 |
| ss_hot | 37 | yes | +6.2 | 37.2 |
| tt_0v9 | 26 | no | +9.8 | 35.8 |
| tt_0v9 | 28 | no | +10.1 | 35.8 |
| tt_0v9 | 30 | yes | +9.2 | 35.8 |

<!-- end of equations figures -->
