# Gain of bsamp

The gain row asks for 18 dB at 433 MHz and 60 mV at the five corners. Aout is pi/4 times the 433 MHz Fourier component of VOUT over the last 20 carrier cycles, so a rail-to-rail square wave of duty cycle D reads (VDD/2) sin(pi D). At 60 mV a full square reads 18.42 dB, a duty cycle of 44 or 56 % reads 18.26 dB and 40 or 60 % reads 17.99 dB. The row is therefore a bound on how far VOUT's duty cycle leaves 50 % while the carrier toggles the loop.

## Gain bench

benches/gain.sp sets each stable state with .ic on VI and finds the rest point in a first run of 400 ns with no carrier. The gain run then settles for 10 cycles with no carrier, holds 60 mV for 60 cycles and steps down through 48, 40, 34, 29, 25 and 21 mV, 35 cycles a step. It stops after the first step in whose last 20 cycles VOUT stays on one side of VDD/2. The waveform of each state goes to gain_high.txt and gain_low.txt in the run's folder.

The post script (`python3 -m azomid.gain`) reads both files and prints, for each state and step:

| Figure | Meaning |
|---|---|
| gain_60mv_STATE_db | 20 log10(Aout / 60 mV) over cycles 41 to 60 of the 60 mV step |
| duty_60mv_STATE_pct | share of those cycles with VOUT above VDD/2, from its crossings |
| vi_shift_60mv_STATE_mv | mean of VI less the mean of VM over the same cycles |
| gain_Amv_STATE_db, duty_Amv_STATE_pct | the same for each later step of A mV, over its last 20 cycles |
| gain_peak_STATE_db, peak_at_STATE_mv | the greatest gain of the state's steps, and its amplitude |
| gain_60mv_db | the worse state's gain at 60 mV, the row's figure |
| gain_peak_db | the worse state's peak gain, the figure of the stretch row gain_peak |

A VOUT with no 433 MHz component at all reads Aout of 1 uV, so that the gain stays a finite number. A missing or unreadable waveform, a first step other than 60 mV or a step shorter than its cycles makes the script exit with an error, and signoff then fails the run.

tests/test_gain.py holds the bench and the script against a comparator stand-in (tests/cases/gain_fake.spice). With an offset d the comparator's duty cycle is 0.5 - asin(d/A)/pi, and its gain is 20 log10((VDD/2) cos(asin(d/A)) / A). The tests compare the bench with that hand sum within 0.1 dB, in both orders of the states' offsets, and read a square at half the carrier below -20 dB.

## Where the duty cycle went

The first runs of the bench on the extracted bsamp (second cut as committed before this work, scratch runs of benches/gain.sp with one ngspice thread each) gave the following.

| Corner | High state: gain (dB), VOUT high (%), VI - VM (mV) | Low state |
|---|---|---|
| tt | 18.34, 50.5, +1.2 | 18.18, 56.2, -5.9 |
| ss_cold | 17.87, 60.5, -2.0 | 17.88, 60.4, -1.9 |
| ss_hot | 18.32, 48.5, +1.9 | 18.17, 56.1, -6.1 |
| ff_cold | 18.26, 54.6, -3.4 | 18.05, 58.3, -8.2 |
| ff_hot | 18.06, 57.7, -10.1 | 17.85, 60.4, -13.7 |

The row missed at ss_cold in both states and at ff_hot from the low state. Probes of VI, N1, N2, VO, VS, VH and VL over the same cycles showed three causes.

- **The sub amplifier's pull-down outweighs its pull-up at the hot and fast corners.** While the carrier toggles VO, VS cannot settle in a half period, so its mean is the conductance-weighted mean of VH and VL rather than the duty-weighted one. msn (4.8 um, gate drive VX - VL) beats msp (1.5 um, gate drive VH) by several times at ff_hot, and the mean of VS lay 22 to 26 mV below VM there. Half of that reaches VI through RB and RFB. At ss_cold, where both devices run in weak inversion, the two were close to balanced, which is why msp was narrowed in the second cut.
- **VI's mean relaxes slowly, so it remembers the state.** VOUT's duty cycle moves the mean of VS, which moves VI's mean, which moves the duty cycle the same way. This positive feedback stretches the relaxation of VI's mean well past the time constant of (RB || RFB) with CIN, so after 40 cycles the low state's VI still lay 4 to 7 mV below the high state's at tt, ss_hot and ff_cold.
- **At ss_cold MA1 does not swing N1 to the rails.** N1 swung from 337 to 875 mV, so its mean follows VI's mean offset through MA1's gain instead of through the timing of full edges. A VI mean 2 mV below VM put N1's mean 65 mV above MA2's switching point, and VOUT was high for 60 % of each period in both states.

The chain's own unequal rising and falling delays and the buffer were not a cause on their own. With RFB left open in a scratch copy of the extracted netlist, so that VI's mean sat on VM, VOUT's duty cycle at ff_hot was 49.8 %.

## Attempts

Attempts 12 and 18 are drawn, extracted layouts. Every other attempt edited a copy of a flat extracted netlist (device widths and resistor lengths changed in place, the sub amplifier's legs added as ideal 10 or 20 kohm resistors): that of bsamp as committed before this work for attempts 1 to 11 and 13 to 17, and that of attempt 18 for attempts 19 and 20. Its wiring is therefore the layout's it came from. The gain figures are from the gain bench's 60 mV step alone, from both states, and the thresholds from benches/threshold.sp, all at the five corners unless the table says otherwise, one ngspice thread each, several runs sharing the cores.

| Attempt | Changes | Worst gain at 60 mV (dB), where | VOUT high (%) | Thresholds from rest / release (mV) |
|---|---|---|---|---|
| 1 | MA1 1.5 times wider | 18.14, ss_cold high | 43.1 to 55.4 | not run |
| 2 | legs of 20 kohm | 18.08, ss_cold low | 46.0 to 57.9 | not run |
| 3 | legs of 10 kohm | 17.98, ss_cold low | 46.9 to 59.3 | not run |
| 4 | attempts 1 and 2 together | 18.11, ss_cold high | 42.6 to 49.7 | not run |
| 5 | RB and RFB halved, MA1 1.5 times wider | 18.26, ff_hot low | 46.2 to 53.3 | 20 to 44 / 24 to 35: ss_cold low 20 mV and tt release 24 mV miss |
| 6 | RB and RFB halved, legs of 10 kohm | 18.17, ss_cold low | 49.5 to 56.5 | 25 to 36 / 26 to 35 |
| 7 | CIN halved, MA1 1.5 times wider | 18.11, ff_hot low | 43.7 to 56.6 | not run |
| 8 | CIN halved alone | 17.54, ff_hot low | 49.9 to 63.2 | not run |
| 9 | RB and RFB two thirds, MA1 1.5 times wider | 18.23, ff_hot low | 45.1 to 54.1 | not run |
| 10 | attempt 6 with RG 13 um | 18.12, ss_cold low | 49.3 to 57.3 | 31 to 40 / 31 to 35 |
| 11 | attempt 10 with MA1 1.5 times wider | 18.25, ss_hot high | 45.5 to 50.6 | 20 to 43 / 25 to 31: ss_cold low 20 mV misses |
| 12 | attempt 11 drawn (MA1 9/18 um in nine fingers, legs of rhigh) | 18.24, ss_cold | 48.2 to 54.9 | 30 to 41 / 24 to 35: ss_hot release 24 mV misses |
| 13 | attempt 10 with MA1 1.33 times wider | 18.29, ss_hot high | 47.0 to 51.7 | at ss_cold, tt and ff_cold only: 22 to 35 / 25 to 28, ss_cold low 22 mV misses |
| 14 | attempt 10 with MA1 1.17 times wider | at ss_cold and tt only: 18.31, ss_cold low | 48.4 to 52.9 | at tt only: 33/34 / 25 |
| 15 | attempt 13 with RG 16 um | not run | not run | at tt only: 38/38 / 26 |
| 16 | attempt 10 with rsn 15.0 um | at tt, ss_cold, ff_cold and ff_hot: 18.25, ss_cold low | 48.6 to 54.8 | 33 to 42 / 24 to 31: ss_cold release 24 mV misses |
| 17 | attempt 10 with rsn 16.0 um | at tt, ss_cold, ff_cold and ff_hot: 18.24, ff_hot high | 45.5 to 52.1 | 29 to 46 / 31 to 40 |
| 18 | attempt 17 drawn (legs of rhigh) | 18.12, ss_hot high | 43.0 to 50.6 | 26 to 46 / 28 to 40, and 34/24 / 35 at tt and 0.9 V |
| 19 | attempt 18 with RB and RFB 10 um and rsn 15.0 um | 18.17, ss_hot high | 43.7 to 53.8 | 35 to 46 / 28 to 35 |
| 20 | attempt 18 with RB and RFB 12.5 um and rsn 15.0 um | 18.08, ss_hot high | 42.3 to 54.8 | 37 to 41 / 31 to 40 at tt, ss_cold, ss_hot and ff_cold |

Every change that centred VOUT's duty cycle also lowered the release, the amplitude at which a toggling loop falls quiet. A loop whose VI mean sits on MA1's switching point keeps toggling at a smaller amplitude, and a wider MA1 flips faster at ss_cold. A wider MA1 was therefore dropped, and the last attempts move VM instead. rsn, the replica NMOS's source resistor, was lengthened from 14.175 to 16.0 um. Against attempt 10 the mid-point of VI's two rest points rose by 1.8 mV at ss_cold, 4.3 mV at tt and 6.5 mV at ff_hot, and while the loop toggled the high state's VI mean lay 1.9 to 3.4 mV above VM instead of -2.5 to +1.3 mV. That costs the high state a few percent of duty cycle and gives the release back. It also turns round the split between the two states' thresholds from rest. The low state's had lain 2 to 8 mV above the high state's, and in attempt 17 the high state's lies 4 to 14 mV above the low state's.

A shorted RFB must still fail the threshold row. With RB and RFB halved it did not. RFB replaced by 1 ohm in attempt 18's netlist gave 60/48 mV from rest and 48/48 mV at release at ff_hot, inside the row, because VI then rests at VM + Va RB/(RB + R_sub), where R_sub, the sub amplifier's path with its leg, is no longer small against a shorter RB. With RB and RFB at 10 um (attempt 19) the same short gave 64/59 mV from rest at ff_hot, and at 12.5 um (attempt 20) 69/64 mV. The design review of this work found the same on the schematic (Design review of the BSAMP, G2).

## The mend

Attempt 19 was drawn. Each cause got its own change.

- **Equal rhigh legs in the sub amplifier.** rsu between SH and msp's source, and rsd between msn's source and SL, each w = 0.5 um and l = 4 um (about 10 kohm at typical). The two legs are the same device, so they pull the ratio of pull-up to pull-down toward 1 at every corner. They dominate only where the MOS devices are strong. At ss_cold msp and msn still take most of each path (about 120 of 140 kohm), but there the two were already near balance. Each leg takes a row of its own in the resistor bank, which makes bsamp_core 3.6 um taller. Placed end to end in one row, two legs of different nets left their Metal2 stubs 0.04 um apart.
- **RB and RFB shortened** from 15 to 10 um each, which shortens the relaxation of VI's mean. RB stays equal to RFB, so VI rests at VM +- Va/2 less the drop in the sub amplifier. That drop now takes a larger share of Va, since the sub amplifier's path is no longer small against RB + RFB, and the rest offset falls. Halving them (attempts 5, 6 and 10 to 18) centred the duty cycle better but left a shorted RFB inside the threshold row.
- **RG lengthened** from 10.5 to 13 um, which raises Va by about a fifth. It makes up only part of the lost rest offset, and the thresholds from rest still fall by a few mV at most corners.
- **rsn lengthened** from 14.175 to 15.0 um, which moves VM up against MA1's switching point (attempts 16 to 19 above). 16.0 um overshot on the drawn block, where the high state's VOUT was high for only 43 to 46 % of each period.

MA1 stays 6/12 um. At ss_cold N1 still does not reach the rails, and VOUT's duty cycle there stays the most sensitive to VI's mean, about 3 % for each mV.

## Figures

<!-- gain figures -->
<!-- generated by `make gain` at commit 5424653 with uncommitted changes; do not edit by hand -->

### Gain at the row's corners

Run: `make gain`, benches/gain.sp on build/extracted/bsamp.spice (signoff extract, parasitics rc, flat) on 4 cores with one ngspice thread each. The row's figure is the worse state's gain at 60 mV, 18.17 dB at worst against 18 dB.

| Corner | State | Gain at 60 mV (dB) | VOUT high (%) | VI - VM during the burst (mV) | Peak gain (dB) | at (mV) |
|---|---|---|---|---|---|---|
| tt | high | 18.27 | 45.7 | +6.2 | 22.26 | 34 |
| tt | low | 18.34 | 48.7 | +2.7 | 22.31 | 34 |
| ss_cold | high | 18.27 | 45.7 | +3.0 | 23.63 | 29 |
| ss_cold | low | 18.28 | 53.8 | +0.1 | 24.09 | 29 |
| ss_hot | high | 18.17 | 43.8 | +6.0 | 21.07 | 40 |
| ss_hot | low | 18.32 | 48.3 | +1.5 | 21.24 | 40 |
| ff_cold | high | 18.33 | 48.1 | +4.4 | 24.06 | 29 |
| ff_cold | low | 18.35 | 49.7 | +2.3 | 24.07 | 29 |
| ff_hot | high | 18.31 | 48.5 | +1.4 | 24.56 | 29 |
| ff_hot | low | 18.32 | 49.8 | -0.2 | 24.56 | 29 |

### Crossings

Run: the same command, the threshold and gain benches once each at these corners outside the specification's table.

| Crossing | MOS | rhigh, cmim | Temperature (C) | VDD (V) |
|---|---|---|---|---|
| ss_cold_bcs | ss | bcs | -20 | 1 |
| ss_hot_bcs | ss | bcs | 85 | 1 |
| ff_cold_wcs | ff | wcs | -20 | 1 |
| ff_hot_wcs | ff | wcs | 85 | 1 |
| ss_cold_0v9 | ss | wcs | -20 | 0.9 |

| Crossing | State | Threshold from rest (mV) | Release (mV) | Va (mV) | VI - VM at rest (mV) | Current (uA) |
|---|---|---|---|---|---|---|
| ss_cold_bcs | high | 26 | 24 | 16.0 | +2.2 | 20.7 |
| ss_cold_bcs | low | 30 | 25 | 16.1 | -2.2 | 19.4 |
| ss_hot_bcs | high | 29 | 25 | 34.1 | +9.5 | 50.5 |
| ss_hot_bcs | low | 30 | 25 | 34.0 | -10.4 | 52.3 |
| ff_cold_wcs | high | 44 | 35 | 73.5 | +27.7 | 90.9 |
| ff_cold_wcs | low | 43 | 35 | 73.6 | -28.7 | 88.2 |
| ff_hot_wcs | high | 57 | 40 | 98.7 | +37.4 | 149.6 |
| ff_hot_wcs | low | 47 | 40 | 98.5 | -38.7 | 153.6 |
| ss_cold_0v9 | high | 78 | 150 | 7.8 | +0.5 | 6.1 |
| ss_cold_0v9 | low | 75 | 150 | 7.7 | -0.5 | 6.1 |

| Corner | State | Gain at 60 mV (dB) | VOUT high (%) | VI - VM during the burst (mV) | Peak gain (dB) | at (mV) |
|---|---|---|---|---|---|---|
| ss_cold_bcs | high | 18.33 | 51.9 | +0.9 | 25.65 | 25 |
| ss_cold_bcs | low | 18.29 | 53.6 | +0.3 | 25.65 | 25 |
| ss_hot_bcs | high | 18.32 | 48.6 | +1.7 | 24.90 | 25 |
| ss_hot_bcs | low | 18.33 | 49.1 | +1.2 | 24.90 | 25 |
| ff_cold_wcs | high | 18.06 | 41.8 | +12.6 | 21.21 | 40 |
| ff_cold_wcs | low | 18.34 | 51.2 | +0.3 | 21.91 | 34 |
| ff_hot_wcs | high | 17.67 | 37.9 | +14.9 | 20.52 | 40 |
| ff_hot_wcs | low | 18.32 | 50.2 | -1.6 | 21.40 | 40 |
| ss_cold_0v9 | high | -69.10 | 0.0 | +0.7 | -69.10 | 60 |
| ss_cold_0v9 | low | -67.33 | 100.0 | -0.4 | -67.33 | 60 |

<!-- end of gain figures -->

## What the figures show

- The gain row is met at the five corners on the extracted bsamp. The worst is 18.17 dB from the high state at ss_hot, where VOUT is high for 43.8 % of each period. Every duty cycle at the row's corners lies between 43.8 and 53.8 %.
- The high state still keeps VI's mean 1.4 to 6.2 mV above VM while the loop toggles, against -0.2 to +2.7 mV from the low state. This is the state memory of Where the duty cycle went, now turned upward by the longer rsn. RB and RFB at 10 um relax it less than the halved pair did, and that was the price of keeping the rfb_short fault caught.
- The peak gain lies between 21.07 and 24.56 dB, at the staircase's last step that still toggles (29 to 40 mV). The stretch row gain_peak asks 26 dB, which needs a threshold of about 25 mV (Azomid architecture, Conventions), so it stays a miss with its best figure.
- At the crossings the thresholds from rest and at release lie inside 25 to 60 mV except at two. At ss -20 C and 0.9 V 60 mV no longer toggles the loop (78/75 mV from rest) with Va at 7.7 mV. ss -20 C with bcs passives sits at the bottom edge, 26/30 mV from rest, and its high state's release is 24 mV, 1 mV under the row. The bench of 6941282, which stepped down the whole list from 48 mV, read 25 mV there, so the miss lies within the release's dependence on the path down (Second cut of bsamp, Figures).
- The gain at 60 mV misses at ff 85 C with wcs passives, 17.67 dB from the high state with VOUT high for 37.9 % of each period. Va is 98.7 mV there, so the high state's rest offset and its memory are the largest of all the corners. The three misses are listed in signoff/pending (azomid:miss:crossing:ff_hot_wcs, azomid:miss:crossing:ss_cold_0v9 and azomid:miss:crossing:ss_cold_bcs).

## Fault

tests/faults/main_nmos_half.patch halves ma1n in the sizing, from 6 to 3 um in six fingers. MA1 then switches well above VM, so VI rests below MA1's switching point in both states and VOUT stays high. In a scratch run of the gain bench on attempt 12's sizing with ma1n halved from 9 to 4.5 um, drawn and extracted, the gain at 60 mV read -45.9 dB at tt, -53.5 dB at ss_cold and -40.0 dB at ff_hot from both states. signoff plants the patch in a copy, rebuilds the netlists and the three layouts, and runs the gain row alone at the five corners.
