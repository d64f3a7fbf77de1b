# Device tables of the lv MOS devices

The equations of Azomid read sg13_lv_nmos and sg13_lv_pmos from tables rather than from a model card. `make tables` (`azomid tables`) runs one ngspice deck for each device and corner, each in its own folder under build/tables with a copy of the kit's .spiceinit and PDK=ihp-sg13g2, and writes one CSV for each under tables/. The first line of every table names the command, the kit's versions file and a digest of the four model files read (the lv MOS corner library, the model and parameter libraries and the PSP model). The tables are committed, and `make test` rebuilds all 14 of them and fails when one differs from the committed file.

## Grid

| Axis | Values |
|---|---|
| Device | one finger, W = 1 um, ng = 1 |
| VSB, sg13_lv_nmos | 0, 0.2, 0.4, 0.6, 0.8 V |
| VSB, sg13_lv_pmos | -0.6, -0.4, -0.2, 0, 0.2, 0.4 V |
| L | 0.13, 0.18, 0.26, 0.5, 1.0 um |
| VDS | 0.05, 0.25, 0.5, 0.75, 1.0 V |
| VGS | 0 to 1.2 V in 10 mV |
| Corner | tt, ss_cold, ss_hot, ff_cold, ff_hot, sf_room, fs_room, named as in the specification (MOS section and temperature only) |

The PMOS is tabulated in magnitudes, so its VGS, VDS and current are all positive. VSB is not a magnitude. It is V(source) - V(bulk) with its sign for both devices, so a positive VSB reverse biases the NMOS and forward biases the PMOS (n-well below the source, as in the BSAMP chain, whose PMOS wells sit about 0.4 V below their sources, Hand sizing of the second cut, section N-well divider). A negative VSB on the PMOS is a well above the source, as for the header switch with its well on 1.2 V and its source on 1.0 V, or the sub amplifier's PMOS with its well on VDD and its source near VH. The NMOS axis reaches 0.8 V for the sub amplifier's cut-offs, whose sources sit on VH and VL.

The five lengths of a deck sit on one gate, one drain and one bulk, each with its own 0 V ammeter. The sources are at 0 V, so the control script sets the bulk source to -VSB and then sweeps the gate once at each VDS, for every VSB in turn. The control script sets one ngspice thread before it sources the circuit, because ngspice fixes the thread count when a circuit is loaded and takes two when none is set.

The rows are ordered by VSB, then L, VDS and VGS. The rows at VSB = 0 are the same, value for value, as in the tables before the VSB axis was added.

| Column | Unit | From |
|---|---|---|
| vsb_v | V | V(source) - V(bulk), signed |
| l_um | um | drawn length |
| vds_v | V | magnitude |
| vgs_v | V | magnitude |
| id_ua_um | uA/um | the drain ammeter, plus the drain junction current ijd where that junction is forward biased (see Body bias) |
| gm_id_v | 1/V | gm of the operating point over the drain current |
| gm_gds | | gm over gds of the operating point |
| cgg_ff_um | fF/um | cgg + cgsol + cgdol |
| cgd_ff_um | fF/um | cgd + cgdol |
| cdd_ff_um | fF/um | cdd + cgdol + cjd |

The PSP operating point gives the intrinsic capacitances apart from the overlap (cgsol, cgdol) and junction (cjd) parts, so the tables add them. At L = 0.13 um, VDS = 0.5 V and VGS = 0.6 V at tt, an ac run of the same device at 1 MHz agrees within 0.2 % for Cgg and Cgd. Cdd of the NMOS reads 1.1 % below the ac run (0.965 against 0.976 fF), and we have not found the missing 11 aF among the operating-point values.

## Lookups

`azomid.tables.load(device, corner)` returns a table whose `at(quantity, L, VDS, VGS, vsb_v=0)` interpolates with SciPy's RegularGridInterpolator (pchip along each of the four axes). The drain current is interpolated as its logarithm, since it spans eight decades below threshold. A query outside the grid on any axis raises, and so does one at a gm/ID that the table does not reach. `table.grids` holds every quantity on the full grid (VSB, L, VDS, VGS), `table.grid` the slice at VSB = 0 and `table.body` the VSB axis.

`at_gm_id(quantity, gm_id, L, VDS, vsb_v=0)` first finds VGS on the branch where gm/ID falls steadily up to 1.2 V. Below that branch gm/ID is flat in weak inversion, and near VGS = 0 at -20 C the first points are set by leakage, so one gm/ID there has several VGS. The top of the branch lies between 18.1 and 39.0 1/V over all tables (20.8 to 38.0 1/V at VSB = 0).

`switching_point(nmos, pmos, Wn, Wp, L, VDD)` solves for the input at which both devices, each with VGS = VDS and VSB = 0, carry the same current, and returns that voltage and the crowbar current.

## Body bias

At tt, L = 0.13 um and |VGS| = |VDS| = 0.5 V the tables read:

| Device | VSB (V) | ID/W (uA/um) | gm/ID (1/V) | gm/gds |
|---|---|---|---|---|
| sg13_lv_pmos | -0.6 | 0.8879 | 21.47 | 17.57 |
| sg13_lv_pmos | -0.4 | 1.478 | 19.05 | 17.96 |
| sg13_lv_pmos | -0.2 | 2.393 | 16.61 | 18.27 |
| sg13_lv_pmos | 0 | 3.784 | 14.33 | 18.57 |
| sg13_lv_pmos | 0.2 | 5.894 | 12.30 | 18.89 |
| sg13_lv_pmos | 0.4 | 9.192 | 10.49 | 19.23 |
| sg13_lv_nmos | 0 | 4.811 | 15.43 | 15.06 |
| sg13_lv_nmos | 0.2 | 3.334 | 16.99 | 13.91 |
| sg13_lv_nmos | 0.4 | 2.321 | 18.79 | 13.29 |
| sg13_lv_nmos | 0.6 | 1.607 | 20.81 | 13.10 |
| sg13_lv_nmos | 0.8 | 1.102 | 22.83 | 13.14 |

Over its axis the current at this bias changes by a factor of 10.4 for the PMOS and 4.4 for the NMOS. A PMOS with its well 0.4 V below its source carries 2.4 times the current of one with its well on its source. At |VGS| = 0.45 V that ratio is 3.05, and the NMOS at VSB = 0.4 V carries 0.39 times its current at VSB = 0.

Between grid points the lookup holds against a direct operating point of one 1 um device with its bulk at VSB = 0.3 V (tt, L = 0.13 um, |VDS| = |VGS| = 0.5 V, `azomid.tables.device_point` with `vsb=0.3` as in the table tests, ngspice-45, tables of this commit):

| Device | ID/W table (uA/um) | ID/W op (uA/um) | gm/ID table (1/V) | gm/ID op (1/V) |
|---|---|---|---|---|
| sg13_lv_nmos | 2.782 | 2.782 | 17.86 | 17.86 |
| sg13_lv_pmos | 7.360 | 7.350 | 11.37 | 11.37 |

The PMOS current differs by 0.13 % and the NMOS current by less than 0.01 %. The test allows 2 %.

### Drain junction at forward bias

Where the PMOS's VSB exceeds |VDS|, its drain-bulk junction is forward biased as well. On the grid these are VSB = 0.2 V at |VDS| = 0.05 V, and VSB = 0.4 V at |VDS| = 0.05 and 0.25 V. The junction current enters the drain, so in the ammeter it flows against the channel current. The NMOS has no such point, because its axis only reverse biases the bulk.

We compared the ammeter with the PSP operating-point values ids (the channel current) and ijd (the drain junction current) at every point of a run of all 14 decks that saved both. No ammeter reading was zero or of the wrong sign in any table, but at the forward points it fell short of the channel current near VGS = 0. The largest junction share at VSB = 0.4 V and |VDS| = 0.05 V was:

| Corner | ijd over the channel current |
|---|---|
| ss_hot | 67 % |
| ff_hot | 6.0 % |
| fs_room | 5.1 % |
| tt | 2.5 % |
| ss_cold, sf_room | 1.2 % |
| ff_cold | 0.03 % |

The worst point is ss_hot at L = 1 um and VGS = 0, where the ammeter read 61.5 pA, ijd 127 pA and ids 188.5 pA. At VSB = 0.2 V the share reached 11 % (ss_hot) and at |VDS| = 0.25 V it reached 1.8 %.

At the forward points the tables therefore hold the ammeter reading plus ijd. That is the channel current together with the leakage that the ammeter reads everywhere else (gate current and GIDL). We kept the ammeter rather than ids because ids leaves that leakage out, and the columns at VSB = 0 would then change at the first points of the sweep. The two readings agree where the junction is off. In an op run at ss_hot, VSB = 0, L = 0.13 um, |VDS| = 0.5 V and |VGS| = 0.6 V the ammeter read 7.91406 uA and ids 7.914058 uA. At VSB = 0.4 V, |VDS| = 0.05 V and VGS = 0 on the same device the ammeter read 93.77 pA, ijd 126.97 pA and ids 220.73 pA, and the sum matches ids. Over all forward points of the sweeps the sum stays within 0.1 % of ids at |VGS| of 0.5 V and above. Below that it differs from ids by the gate current (up to 0.3 % at tt and 1.9 % at ff_cold), and at ss_cold by up to 5.4 % at a current of about 2 pA, which is close to ngspice's default current tolerance (abstol = 1 pA).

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

The equations therefore take the current at the finger width that the sizing draws from the finger table below. The gate capacitance at the finger count is not corrected, and the two misses above stay, since they hold the device tables alone.

### Finger table

`azomid tables` also writes tables/fingers.csv: at each corner, VSB of the device tables' axis and length, the drain current per um of a single finger of 0.5, 1, 2, 4, 8 and 16 um over that of the 1 um finger, at |VDS| = 0.5 V, against |VGS| from 0 to 1.2 V in 40 mV. The equations multiply a device's drawn width by this ratio at its finger width (linear in the logarithm of the width between table points), |VGS| and VSB, and take the same ratio at any VDS. The ratio at L = 0.13 um (from the table of this commit):

| Device | Corner | 0.5 um | 2 um | 4 um | 16 um | 4 um at 0.36 V | 4 um at VSB = 0.4 V |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 0.86 | 1.19 | 1.42 | 2.15 | 1.71 | 1.55 |
| sg13_lv_nmos | ss_cold | 0.72 | 1.35 | 1.82 | 3.43 | 2.22 | 2.22 |
| sg13_lv_nmos | ff_hot | 0.93 | 1.12 | 1.27 | 1.70 | 1.39 | 1.33 |
| sg13_lv_pmos | tt | 0.90 | 1.04 | 1.05 | 0.87 | 1.04 | 1.03 |
| sg13_lv_pmos | ss_cold | 0.78 | 1.10 | 1.14 | 0.82 | 1.05 | 1.10 |
| sg13_lv_pmos | ff_hot | 0.97 | 1.00 | 0.99 | 0.87 | 0.99 | 0.98 |

The columns are at |VGS| = 0.52 V and VSB = 0 unless the heading says otherwise. A wide NMOS finger carries far more current per um than the 1 um finger, most of all in weak inversion, at the cold slow corner and with its source above its bulk, so every NMOS of the sizing that is not drawn in 1 um fingers (MA2, MA3 and the buffer's NMOS, the sub amplifier's msn and its cut-offs, whose sources sit near VH and VL) is predicted with the ratio. tests/test_equations.py holds the ratio of a 4 um finger at tt and of a 4.8 um finger at ss_cold with VSB = 0.5 V, both between table points in one or two axes, against direct operating points, within 3 %.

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

`make figures` plots gm/ID against ID/W and gm/gds against gm/ID at |VDS| = 0.5 V and VSB = 0, one curve for each L, for each device and corner, into doc/figures. Each plot names its generator and its table in a footer line and in the PNG metadata.

## Run time

`azomid tables --jobs 2` under `taskset -c 6,7` (2 cores, two decks at a time) ran the 14 decks of the axis up to 0.6 V (NMOS) and down to -0.4 V (PMOS) and wrote the tables and passives.csv in 6.3 to 8.7 s, in 16 of 18 runs. The other two runs took 147 and 149 s, and we have not found why. With the present axes and the finger table, one run under `taskset -c 4,5,6,7` (`--jobs 4`) took 6.8 s.
