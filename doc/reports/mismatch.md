# Mismatch of the lv MOS devices

The lv MOS models of the PDK draw four mismatch parameters for every device instance when the corner section `mos_tt_mismatch` of the lv MOS corner library is loaded. We read the coefficients of these draws from the kit, predict from them the one-sigma difference between the two devices of a pair, and hold the prediction against a Monte Carlo of 100 pairs for each device at two sizes.

Every sample pair sigma lies inside the 99% chi-square interval of its prediction, and so does the spread of every drawn parameter. The check nearest to an edge of its interval is sg13_lv_nmos 1/0.13 factuo (sample 0.901 times the expected sigma, interval 0.872 to 1.130).

## Coefficients

| Device | delvto_mm (mV um) | factuo_mm (% um) | dw_mm (nm) | dl_mm (nm) | Model instances checked |
|---|---|---|---|---|---|
| sg13_lv_nmos | 3.9 | 0.5 | 4 | 2 | 6 |
| sg13_lv_pmos | 2.2 | 0.33 | 4 | 2 | 6 |

Every model instance in the subcircuit of each device draws, with W and L the drawn sizes in um and m the multiplier:

- delvto, a shift of the threshold, around 0 with sigma delvto_mm/sqrt(m W L)
- factuo, a factor on the zero-field mobility, around 1 with sigma factuo_mm/sqrt(m W L)
- w and l around their drawn values with the absolute sigmas dw_mm and dl_mm

The third argument of each agauss call is 1, so the coefficients are one-sigma values. An instance given mm_ok=0 draws nothing, and the testbench uses this for its nominal devices.

## Seed and draws per instance

ngspice takes the seed from `.options seed=N` in the circuit, and the draws are made when the circuit is sourced. A `set rndseed=N` before `source` in the control script did not fix the draws in a separate probe on the same ngspice, which this run did not repeat.

The seed fixes a sequence of normal deviates and not the values of a device, so two circuits at one seed draw the same deviates, each scaled by its own coefficients and sizes. This run confirms it for sg13_lv_pmos at 1/0.13 um run at the seed of sg13_lv_nmos. Each device and size therefore has its own seed, so that the four figure runs are independent.

Each device was run twice more at the small size, once at its own seed again and once at a seed that no figure run uses.

| Device | Seeds | Every instance draws its own values | One seed twice gives equal draws and figures | Another seed changes every delvto |
|---|---|---|---|---|
| sg13_lv_nmos | 17, 17, 21 | yes | yes | yes |
| sg13_lv_pmos | 19, 19, 22 | yes | yes | yes |

## Testbench

Each run holds the 200 devices of one type and size, paired as the first with the second, the third with the fourth and so on, and five nominal devices (mm_ok=0) at W and L, W plus and minus dw_mm, and L plus and minus dl_mm. Every device has its own 0 V ammeter in the drain. The shared gate is swept from 0 to 1 V in 1 mV steps (to -1 V for the PMOS), with |VDS| = 50 mV and source and bulk at 0, at 27 C.

- The threshold of a device is |VGS| at |ID| = 100 nA times the nominal W/L, interpolated in log |ID| between sweep points.
- Its current is |ID| at |VGS| = 1 V, divided by that of the nominal device.
- A pair figure is the difference of the two devices' figures.

## Prediction

The pair sigma is predicted from the one-device terms of the four drawn parameters:

sigma_pair^2 = 2 (t_delvto^2 + t_factuo^2 + t_w^2 + t_l^2)

For the threshold, t_delvto is delvto_mm/sqrt(W L), because delvto shifts the threshold one to one. factuo scales the current, so at a fixed current it moves the threshold by -1/(gm/ID) times its change, and t_factuo is factuo_mm/sqrt(W L)/(gm/ID), with gm/ID of the nominal device at its threshold. This is a first-order approximation. For the relative current at |VGS| = 1 V, t_delvto is gm/ID times delvto_mm/sqrt(W L), with gm/ID of the nominal device there, and t_factuo is taken as factuo_mm/sqrt(W L), a sensitivity of 1. In both figures t_w and t_l are half the change between the nominal devices at plus and minus one sigma of W or L, from the same run.

## Results

The interval is the 99% chi-square interval of a sample standard deviation of 100 pair differences (99 degrees of freedom) around the prediction. Thresholds are in mV and currents in % of the nominal current. The signs of the w and l terms are those of the sensitivities.

### sg13_lv_nmos

| W/L (um) | Seed | Figure | One-device terms delvto, factuo, w, l | Predicted pair sigma | Sample pair sigma | Interval | Verdict |
|---|---|---|---|---|---|---|---|
| 1/0.13 | 17 | threshold (mV) | 10.82, 0.65, -0.23, -2.46 | 15.72 | 16.08 | 12.88 to 18.62 | pass |
| 1/0.13 | 17 | current (%) | 2.44, 1.39, 0.45, -0.22 | 4.03 | 4.01 | 3.30 to 4.78 | pass |
| 10/1 | 18 | threshold (mV) | 1.23, 0.06, -0.02, -0.01 | 1.75 | 1.68 | 1.43 to 2.07 | pass |
| 10/1 | 18 | current (%) | 0.13, 0.16, 0.04, -0.18 | 0.40 | 0.38 | 0.32 to 0.47 | pass |

### sg13_lv_pmos

| W/L (um) | Seed | Figure | One-device terms delvto, factuo, w, l | Predicted pair sigma | Sample pair sigma | Interval | Verdict |
|---|---|---|---|---|---|---|---|
| 1/0.13 | 19 | threshold (mV) | 6.10, 0.53, -0.25, -0.09 | 8.67 | 9.26 | 7.11 to 10.27 | pass |
| 1/0.13 | 19 | current (%) | 1.05, 0.92, 0.39, -1.86 | 3.32 | 2.94 | 2.72 to 3.94 | pass |
| 10/1 | 20 | threshold (mV) | 0.70, 0.05, -0.02, 0.07 | 0.99 | 1.07 | 0.81 to 1.18 | pass |
| 10/1 | 20 | current (%) | 0.09, 0.10, 0.04, -0.19 | 0.34 | 0.34 | 0.28 to 0.40 | pass |

## Sensitivities held against the draws

As a cross-check of the first-order sensitivities, the figure of each of the 200 devices of a run is fitted by least squares to its own drawn delvto, factuo, w and l, and the fitted slopes are turned into terms in the same way (magnitudes only). The gm/ID values are those of the nominal device, at its threshold and at 1 V.

| Device | W/L (um) | Figure | gm/ID (1/V) | Terms from the prediction | Terms from the fit | Pair sigma from the fit |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1/0.13 | threshold (mV) | 21.37 | 10.82, 0.65, 0.23, 2.46 | 10.81, 0.65, 0.23, 2.46 | 15.72 |
| sg13_lv_nmos | 1/0.13 | current (%) | 2.26 | 2.44, 1.39, 0.45, 0.22 | 2.43, 1.15, 0.44, 0.21 | 3.86 |
| sg13_lv_nmos | 10/1 | threshold (mV) | 27.15 | 1.23, 0.06, 0.02, 0.01 | 1.23, 0.06, 0.02, 0.01 | 1.75 |
| sg13_lv_nmos | 10/1 | current (%) | 1.09 | 0.13, 0.16, 0.04, 0.18 | 0.13, 0.15, 0.04, 0.18 | 0.39 |
| sg13_lv_pmos | 1/0.13 | threshold (mV) | 17.13 | 6.10, 0.53, 0.25, 0.09 | 6.13, 0.53, 0.25, 0.09 | 8.71 |
| sg13_lv_pmos | 1/0.13 | current (%) | 1.72 | 1.05, 0.92, 0.39, 1.86 | 1.06, 0.61, 0.39, 1.85 | 3.18 |
| sg13_lv_pmos | 10/1 | threshold (mV) | 19.88 | 0.70, 0.05, 0.02, 0.07 | 0.70, 0.05, 0.02, 0.07 | 1.00 |
| sg13_lv_pmos | 10/1 | current (%) | 1.33 | 0.09, 0.10, 0.04, 0.19 | 0.09, 0.10, 0.04, 0.19 | 0.34 |

The fitted sensitivity of the current to factuo is 0.67 to 0.95, where 1 was assumed, so the predicted pair sigma of the current is +0.7% to +4.5% off the one from the fit. Every other term of the prediction lies within 1.9% of its fitted value.

## Spread of the drawn parameters

The drawn values of all 200 instances of a figure run, against the sigma that the coefficients give, with the same interval for 199 degrees of freedom.

| Device | W/L (um) | Parameter | Expected sigma | Sample sigma | Interval | Verdict |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 1/0.13 | delvto (mV) | 10.8 | 11 | 9.43 to 12.2 | pass |
| sg13_lv_nmos | 1/0.13 | factuo (%) | 1.39 | 1.25 | 1.21 to 1.57 | pass |
| sg13_lv_nmos | 1/0.13 | w (nm) | 4 | 4.14 | 3.49 to 4.52 | pass |
| sg13_lv_nmos | 1/0.13 | l (nm) | 2 | 1.94 | 1.74 to 2.26 | pass |
| sg13_lv_nmos | 10/1 | delvto (mV) | 1.23 | 1.17 | 1.08 to 1.39 | pass |
| sg13_lv_nmos | 10/1 | factuo (%) | 0.158 | 0.155 | 0.138 to 0.179 | pass |
| sg13_lv_nmos | 10/1 | w (nm) | 4 | 4.01 | 3.49 to 4.52 | pass |
| sg13_lv_nmos | 10/1 | l (nm) | 2 | 2.01 | 1.74 to 2.26 | pass |
| sg13_lv_pmos | 1/0.13 | delvto (mV) | 6.1 | 6.21 | 5.32 to 6.9 | pass |
| sg13_lv_pmos | 1/0.13 | factuo (%) | 0.915 | 0.973 | 0.798 to 1.03 | pass |
| sg13_lv_pmos | 1/0.13 | w (nm) | 4 | 4.13 | 3.49 to 4.52 | pass |
| sg13_lv_pmos | 1/0.13 | l (nm) | 2 | 2.04 | 1.74 to 2.26 | pass |
| sg13_lv_pmos | 10/1 | delvto (mV) | 0.696 | 0.727 | 0.607 to 0.786 | pass |
| sg13_lv_pmos | 10/1 | factuo (%) | 0.104 | 0.102 | 0.091 to 0.118 | pass |
| sg13_lv_pmos | 10/1 | w (nm) | 4 | 4.04 | 3.49 to 4.52 | pass |
| sg13_lv_pmos | 10/1 | l (nm) | 2 | 1.88 | 1.74 to 2.26 | pass |

## Threshold offset against area

For the offset between the generator's replica and the first stage, the equations take the delvto term alone. For a pair of equal devices of area W L (um^2) the one-sigma threshold offset is

sigma(dVT) = sqrt(2) delvto_mm / sqrt(W L)

and for two devices of unequal areas the variances add, sigma(dVT)^2 = delvto_mm^2 (1/(W1 L1) + 1/(W2 L2)). The table compares this term with the full prediction and the Monte Carlo at the two sizes run.

| Device | sqrt(2) delvto_mm (mV um) | W/L (um) | delvto term (mV) | Full prediction (mV) | Sample (mV) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 5.52 | 1/0.13 | 15.30 | 15.72 | 16.08 |
| sg13_lv_nmos | 5.52 | 10/1 | 1.74 | 1.75 | 1.68 |
| sg13_lv_pmos | 3.11 | 1/0.13 | 8.63 | 8.67 | 9.26 |
| sg13_lv_pmos | 3.11 | 10/1 | 0.98 | 0.99 | 1.07 |

The factuo, w and l terms raise the predicted offset above the delvto term by 0.1% to 2.7%, the most for sg13_lv_nmos at 1/0.13 um.

## Run

- Command: `azomid mismatch --jobs 3`
- Seeds 17, 18, 19, 20 for the figure runs in the order of the tables, and the seeds in the table of seed checks, with 100 pairs (200 devices) in every run
- Kit: ihp-sg13g2 (versions file: Python 3.10.12, openvaf 23.5.0, ngspice 43, Xyce 7.8-opensource, xschem 3.4.6, qucs-s s25.2.0, klayout 0.30.3, openEMS v0.0.35-108-gc651cce, magic 8.3.589), sha256 9e5e76ab3535 of 4 model files
- Simulator: ngspice-45, one thread per run
- 9 runs in build/mismatch, at most 3 at once, in 8.6 s all told

Only the typical mismatch section at 27 C was run, with single-finger devices (ng=1, m=1), VSB = 0 and |VDS| = 50 mV. Other corners and temperatures, the hv devices, the saturation region and multi-finger devices were not run.
