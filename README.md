# Azomid

Azomid sizes inverter-type RF amplifiers on IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos, rhigh, cap_cmim). It is proved on one block, the bistability amplifier (BSAMP) used for OOK wake-up and carrier sensing at 433 MHz. The BSAMP is taken from device tables through design equations and a yield loop to schematics, benches, a KLayout layout and sign-off.

The specification is signoff/bsamp.limits.toml, a locked copy that `make lock` refreshes. What is not met yet is listed in signoff/pending, one row each.

## Set-up and use

On a fresh machine, from the repository's root:

```
make        # netlist, layout and a whole sign-off run of bsamp_core
make test   # builds the netlist, layout and extracted netlist, then runs the tests
```

Both install the Python package and its test dependencies with pip first. CI runs `bash .ci/run`.

| Target | What it does |
|---|---|
| netlist | `azomid netlist` writes build/netlist/bsamp_core.spice from design/bsamp.toml |
| layout | layout/bsamp_core.py writes build/gds/bsamp_core.gds from the same sizing |
| extract | `signoff extract` writes build/extracted/bsamp_core.spice |
| signoff | `signoff run signoff/bsamp.toml` |
| lock | copies the locked specification from the shared folder |
| unit-time | times one transient unit on the extracted core at tt and counts its devices |
| solver-study | holds each solver setting against the core figures at tt, ss_cold and ff_hot |

## Tools the project needs

- ngspice 45 with the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2
- KLayout with the kit's SG13_dev PCells
- Magic and Netgen, which `signoff` drives for LVS and extraction
- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is a row of signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| azomid/ | the Python package and its command line |
| design/bsamp.toml | the sizing (hand sums for now, in the report Hand sizing of bsamp_core) |
| layout/ | KLayout Python layout scripts |
| benches/ | ngspice decks |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design_review.rst and reports/ |
| tests/ | pytest, cases/ (own inputs), fixtures/ (from elsewhere) |

GDS, netlists, extracted netlists and waveforms are written to build/ and are never committed.
