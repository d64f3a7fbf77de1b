# Azomid

Azomid sizes inverter-type RF amplifiers on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim). It is proved on one block, the bistability amplifier (BSAMP) used for OOK wake-up and carrier sensing at 433 MHz. The BSAMP is taken from device tables through design equations and a yield loop to schematics, benches, a KLayout layout and sign-off.

The specification is signoff/bsamp.limits.toml, a locked copy that `make lock` refreshes. What is not met yet is listed in signoff/pending, one row each.

## The block

The top cell bsamp holds the amplifier core (bsamp_core) and the generator of VH, VM and VL (bsamp_vgen).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | amplifier rail, 0.9 to 1.0 V |
| VDDH | supply | always-on 1.2 V rail, n-well of the header switch MPH |
| VSS | ground | substrate and ground |
| VIN | input | RF input at 433 MHz, AC coupled on chip through CIN |
| VOUT | output | rail to rail, toggles at the carrier above the threshold (20 fF load in the benches) |
| STBY | input | standby, 1.2 V logic from the always-on domain, high in standby |
| STBY_N | input | complement of STBY, 1.2 V logic from the always-on domain |
| SELV0, SELV1 | input | threshold code in VDD logic, code 1 (SELV0 high, SELV1 low) is the default |

STBY_N must be at 1.2 V while the block is active, and every bench drives it there. It gates the cut-off devices that pass VH and VL to the sub amplifier, so its level sets how firmly the sub amplifier's output VS holds VI at its rest. With STBY_N at the amplifier rail the threshold row fails at ss_cold, because a carrier below the row's 25 mV already toggles VOUT. The level shifters from the always-on logic belong to the next release.

## Set-up and use

On a fresh machine, from the repository's root:

```
make        # netlists, the layouts of bsamp_core, bsamp_vgen and bsamp, and a whole sign-off run of bsamp
make test   # builds the netlists, layouts and extracted netlists, then runs the tests
```

Both install the Python package and its test dependencies with pip first. CI runs `bash .ci/run`.

CI's budget for sign-off is a count, not seconds. A transient unit is 60 carrier cycles at 433 MHz (138.57 ns) of simulated time, an operating point counts 0.025 unit and a DC sweep 0.1. Each bench deck ends by listing its plots with their simulated time, and `make units` sums them over signoff's run folders. CI fails above 600 units. Above 450 it fails unless signoff/pending lists azomid:miss:ci_count with the count in its reason, and at or below 450 it fails while that row is still listed. The seconds and the unit's ratio to the reference deck are printed for information only.

| Target | What it does |
|---|---|
| netlist | `azomid netlist` writes the SPICE netlists of bsamp_core, bsamp_vgen and the top cell bsamp into build/netlist from design/bsamp.toml |
| layout | layout/bsamp_core.py, bsamp_vgen.py and bsamp.py write build/gds/CELL.gds from the same sizing; the top cell places the other two |
| extract | `signoff extract` writes the flat extracted netlists build/extracted/CELL.spice of the three cells |
| signoff | `signoff run signoff/bsamp.toml` |
| lock | copies the locked specification from the shared folder |
| unit-time | times the fixed reference deck benches/unit_reference.sp and then one transient unit of the extracted bsamp at tt, prints both and their ratio, and counts the devices |
| units | counts the transient units that the last `signoff run` simulated, per bench and corner and per fault, and gates the total (above) |
| tables | `azomid tables` runs the device sweeps at seven corners and writes tables/ (device tables over VSB, L, VDS and VGS, the finger table and passives) |
| figures | plots the device tables into doc/figures |
| mismatch | holds the kit's mismatch coefficients against a Monte Carlo of device pairs and writes the report Mismatch of the lv MOS devices |
| finger-study | holds devices of other finger widths and counts, and an inverter, against the tables |
| second-cut | runs the threshold bench on the extracted bsamp and on its schematic, and writes the figures into the report Second cut of bsamp |
| crossings | runs the threshold bench once on the schematic of bsamp at ten crossings of the corners, and writes the report Threshold of bsamp at the crossings |
| gain | runs the gain bench on the extracted bsamp at the row's corners, and the gain and threshold benches at five crossings, and writes the figures into the report Gain of bsamp |
| mc200 | runs benches/detect.sp through `signoff sim` for 200 samples at tt and 0.9 V on the extracted bsamp and on its schematic, holds the first 40 against the detect row of the last `signoff run`, and writes tests/cases/detect/mc200_*.csv, signoff40.csv, doc/figures/detect_rest.png and the figures of the report Detect Monte Carlo of bsamp |
| detect-study | runs each state's threshold from rest and rest distance on the extracted bsamp at tt and 0.9 V, nominal, with an offset planted at MA1's gate and with one mismatch draw of one device at a time (benches/threshold_fine.sp and benches/ma1_switching.sp), caches every run under build/, and writes tests/cases/detect/where.csv and the table Where the yield goes of the report Detect Monte Carlo of bsamp |
| equations | holds the design equations against ngspice on the schematic of bsamp at the five corners and at tt and 0.9 V, holds the release for 250 cycles at four of them (benches/release_hold.sp), writes tests/cases/equations/ngspice.csv and the figures of the report Design equations of bsamp, and prints each miss as a row for signoff/pending |

## Tools the project needs

- ngspice 45 with the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2
- KLayout with the kit's SG13_dev PCells
- Magic and Netgen, which `signoff` drives for LVS and extraction
- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is a row of signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| azomid/ | the Python package and its command line |
| tables/ | device tables and passive figures of the kit, generated by `make tables` and committed |
| design/bsamp.toml | the sizing (hand sums for now, in the report Hand sizing of the second cut) |
| layout/ | KLayout Python layout scripts: draw.py (placement, routing and PCell helpers) and one script for each cell |
| benches/ | ngspice decks: threshold, gain and detect (bsamp), vgen (bsamp_vgen), threshold_fine and ma1_switching (bsamp, for the detect study), the unit-time deck and its fixed reference, and release_hold (bsamp, outside sign-off). The gain deck's waveforms are read by `python3 -m azomid.gain`, which signoff runs after each run of the deck |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design_review.rst, reports/ and figures/ (generated by `make figures`) |
| tests/ | pytest, cases/ (own inputs), fixtures/ (from elsewhere), faults/ (planted faults that signoff applies to a copy) |

`azomid predict --corner NAME [--vdd V]` prints the design equations' figures for the sizing at one corner, one line a figure.

GDS, netlists, extracted netlists and waveforms are written to build/ and are never committed.
