# Device tables of the lv MOS devices

The equations of Azomid read sg13_lv_nmos and sg13_lv_pmos from tables rather than from a model card. `make tables` (`azomid tables`) runs one ngspice deck for each device and corner, each in its own folder under build/tables with a copy of the kit's .spiceinit and PDK=ihp-sg13g2, and writes one CSV for each under tables/. The first line of every table names the command, the kit's versions file and a digest of the four model files read (the lv MOS corner library, the model and parameter libraries and the PSP model). The tables are committed, and `make test` rebuilds all 14 of them and fails when one differs from the committed file.

## Grid

| Axis | Values |
|---|---|
| Device | one finger, W = 1 um, ng = 1, VSB = 0 |
| L | 0.13, 0.18, 0.26, 0.5, 1.0 um |
| VDS | 0.05, 0.25, 0.5, 0.75, 1.0 V |
| VGS | 0 to 1.2 V in 10 mV |
| Corner | tt, ss_cold, ss_hot, ff_cold, ff_hot, sf_room, fs_room, named as in the specification (MOS section and temperature only) |

The PMOS is tabulated in magnitudes, so its VGS, VDS and current are all positive. The five lengths of a deck sit on one gate and one drain, each with its own 0 V ammeter, and the gate is swept once at each VDS. The control script sets one ngspice thread before it sources the circuit, because ngspice fixes the thread count when a circuit is loaded and takes two when none is set.

| Column | Unit | From |
|---|---|---|
| id_ua_um | uA/um | the drain ammeter |
| gm_id_v | 1/V | gm of the operating point over the drain current |
| gm_gds | | gm over gds of the operating point |
| cgg_ff_um | fF/um | cgg + cgsol + cgdol |
| cgd_ff_um | fF/um | cgd + cgdol |
| cdd_ff_um | fF/um | cdd + cgdol + cjd |

The PSP operating point gives the intrinsic capacitances apart from the overlap (cgsol, cgdol) and junction (cjd) parts, so the tables add them. At L = 0.13 um, VDS = 0.5 V and VGS = 0.6 V at tt, an ac run of the same device at 1 MHz agrees within 0.2 % for Cgg and Cgd. Cdd of the NMOS reads 1.1 % below the ac run (0.965 against 0.976 fF), and we have not found the missing 11 aF among the operating-point values.

## Lookups

`azomid.tables.load(device, corner)` returns a table whose `at(quantity, L, VDS, VGS)` interpolates with SciPy's RegularGridInterpolator (pchip along each axis). The drain current is interpolated as its logarithm, since it spans eight decades below threshold. A query outside the grid raises, and so does one at a gm/ID that the table does not reach.

`at_gm_id(quantity, gm_id, L, VDS)` first finds VGS on the branch where gm/ID falls steadily up to 1.2 V. Below that branch gm/ID is flat in weak inversion, and near VGS = 0 at -20 C the first points are set by leakage, so one gm/ID there has several VGS. The top of the branch lies between 20.8 and 38.0 1/V over all tables.

`switching_point(nmos, pmos, Wn, Wp, L, VDD)` solves for the input at which both devices, each with VGS = VDS, carry the same current, and returns that voltage and the crowbar current.

## Finger width

The tables describe a 1 um finger. Devices of other finger widths stray from them by more than the 2 % that the tests allow, and multi-finger devices have less gate capacitance per um than a single finger. The study below was made by `make finger-study` (`azomid finger-study`, ngspice-45, tables of this commit). Figures are per um of total width, with the difference from the table in % in parentheses.

| Device | W (um) | Fingers | Finger width (um) | ID/W (uA/um) | gm/ID (1/V) | gm/gds | Cgg/W (fF/um) |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1 | 1 | 1 | 17.25 (+0.0) | 10.59 (+0.0) | 15.93 (+0.0) | 1.614 (+0.0) |
| sg13_lv_nmos | 0.5 | 1 | 0.5 | 15.27 (-11.5) | 10.87 (+2.6) | 15.86 (-0.4) | 1.615 (+0.1) |
| sg13_lv_nmos | 2 | 1 | 2 | 19.88 (+15.2) | 10.32 (-2.6) | 16.18 (+1.6) | 1.617 (+0.2) |
| sg13_lv_nmos | 4 | 1 | 4 | 23.12 (+34.0) | 9.988 (-5.7) | 16.66 (+4.6) | 1.623 (+0.6) |
| sg13_lv_nmos | 10 | 1 | 10 | 28.91 (+67.5) | 9.452 (-10.8) | 17.52 (+10.0) | 1.634 (+1.3) |
| sg13_lv_nmos | 4 | 2 | 2 | 19.88 (+15.2) | 10.32 (-2.6) | 16.18 (+1.6) | 1.418 (-12.1) |
| sg13_lv_nmos | 4 | 4 | 1 | 17.25 (+0.0) | 10.59 (+0.0) | 15.93 (+0.0) | 1.317 (-18.4) |
| sg13_lv_pmos | 1 | 1 | 1 | 12.04 (+0.0) | 9.358 (-0.0) | 15.53 (+0.0) | 1.391 (-0.0) |
| sg13_lv_pmos | 0.5 | 1 | 0.5 | 11.14 (-7.5) | 9.662 (+3.2) | 16.74 (+7.8) | 1.372 (-1.3) |
| sg13_lv_pmos | 2 | 1 | 2 | 12.37 (+2.7) | 9.218 (-1.5) | 14.97 (-3.6) | 1.4 (+0.7) |
| sg13_lv_pmos | 4 | 1 | 4 | 12.41 (+3.1) | 9.159 (-2.1) | 14.71 (-5.3) | 1.405 (+1.0) |
| sg13_lv_pmos | 10 | 1 | 10 | 12.33 (+2.4) | 9.133 (-2.4) | 14.56 (-6.2) | 1.407 (+1.2) |
| sg13_lv_pmos | 4 | 2 | 2 | 12.37 (+2.7) | 9.218 (-1.5) | 14.97 (-3.6) | 1.299 (-6.6) |
| sg13_lv_pmos | 4 | 4 | 1 | 12.04 (+0.0) | 9.358 (-0.0) | 15.53 (+0.0) | 1.238 (-10.9) |

The conditions are L = 0.13 um, |VDS| = 0.5 V, |VGS| = 0.6 V at tt.

- The current, gm/ID and gm/gds follow the finger width and not the finger count. A device of 1 um fingers matches the table exactly at any count.
- The NMOS carries 67 % more current per um in one 10 um finger than in 1 um fingers, and 15 % more in 2 um fingers. The PMOS moves by 3 % at most above 1 um and by 7.5 % at 0.5 um.
- The gate capacitance per um hardly depends on the finger width, but it falls with the count: 12 % below the table in two fingers and 18 % in four, for the NMOS. The overlap capacitance of a finger of a multi-finger device is smaller in the model than that of a single finger.

The same holds for an inverter of 10/20 um at L = 0.13 um and 1.0 V, from the tables and from a direct dc sweep in 0.5 mV steps (same run):

| Corner | Fingers N/P | Finger width (um) | VM tables (V) | VM sweep (V) | Crowbar tables (uA) | Crowbar sweep (uA) |
|---|---|---|---|---|---|---|
| tt | 10/20 | 1 | 0.5144 | 0.5144 | 60.5 | 60.5 |
| tt | 5/10 | 2 | 0.5144 | 0.5102 | 60.5 | 67.5 |
| tt | 1/1 | 10 | 0.5144 | 0.4644 | 60.5 | 53.6 |
| ss_cold | 10/20 | 1 | 0.5036 | 0.5036 | 7.9 | 7.9 |
| ss_cold | 5/10 | 2 | 0.5036 | 0.4998 | 7.9 | 9.8 |
| ss_cold | 1/1 | 10 | 0.5036 | 0.4554 | 7.9 | 6.5 |
| ff_hot | 10/20 | 1 | 0.5231 | 0.5231 | 202.6 | 202.5 |
| ff_hot | 5/10 | 2 | 0.5231 | 0.5177 | 202.6 | 214.3 |
| ff_hot | 1/1 | 10 | 0.5231 | 0.4693 | 202.6 | 181.1 |

An inverter of 1 um fingers is predicted to 0.1 mV and 0.1 %. The inverter of single 10 um fingers sits 48 to 54 mV lower than the tables say, and its crowbar current is 11 to 18 % lower. The bsamp_core sizing draws MA1 in 2 um fingers, and an inverter of 2 um fingers sits 3.8 to 5.4 mV below the tables and carries 6 to 24 % more crowbar current.

Two test cases ask for more than the tables give, and they are kept as listed misses in signoff/pending:

- a device of 4 um in two fingers against the table, scaled, within 2 % (azomid:miss:table_scaling:sg13_lv_nmos and azomid:miss:table_scaling:sg13_lv_pmos)
- the inverter of single 10/20 um fingers against the tables, within 5 mV and 10 % (azomid:miss:table_inverter_single_finger)

The equations must therefore look up the current at the finger width that the sizing draws, and the gate capacitance at its finger count. Tables at the finger widths of the sizing, or a finger-width axis, would close both misses.

## Passives

`azomid tables` also writes tables/passives.csv, read from the resistor and capacitor corner libraries and the model libraries by azomid/passives.py. The parser fails on a missing file, section or parameter and on any value that is not a number or a product of numbers.

| Quantity | typ | bcs | wcs |
|---|---|---|---|
| rhigh sheet resistance (ohm/sq) | 1360 | 1020 | 1700 |
| cmim area capacitance (fF/um2) | 1.50 | 1.35 | 1.65 |

The remaining figures are the same at every corner:

- rhigh end resistance 80 ohm um per end, so 160 ohm per end at W = 0.5 um
- rhigh width offset 0.08 um in all, 0.04 um in the subcircuit and 0.04 um in the model
- rhigh temperature coefficients -2300e-6 /K and 2.1e-6 /K2 about 27 C, on both the body and the ends
- cmim perimeter capacitance 0.04 fF/um, temperature coefficients 3.6e-6 /K and 2e-9 /K2, series resistance 55 mohm

So a straight rhigh reads R = Rsh L/(W - 0.08 um) + 2 (80 ohm um)/W, times (1 + tc1 dT + tc2 dT^2), and a cmim reads C = Ca W L + 0.04 fF/um x 2 (W + L). Both are held in the tests against ngspice at one point per corner kind. An rhigh of 0.5 x 10 um reads 32.70 kohm at typ and 27 C, 45.40 kohm at wcs and -20 C, and 21.50 kohm at bcs and 85 C, in the formula and in ngspice alike. The capacitor corner factor of the parasitic capacitors does not reach cap_cmim, whose corners move only the area term.

## Mismatch

The mismatch coefficients and their check by a Monte Carlo of device pairs are in the report Mismatch of the lv MOS devices.

## Plots

`make figures` plots gm/ID against ID/W and gm/gds against gm/ID at |VDS| = 0.5 V, one curve for each L, for each device and corner, into doc/figures. Each plot names its generator and its table in a footer line and in the PNG metadata.

## Run time

`azomid tables` runs the 14 decks in 2.6 to 2.9 s on 2 cores (three runs under taskset, two decks at a time) and in about 1.4 s with eight at once on this 8-core machine.
