# Hand sizing of the second cut

The second cut of the BSAMP is sized by hand until the equations and the yield loop exist. The sizes are in design/bsamp.toml. The gain work (report Gain of bsamp) added the legs rsu and rsd, halved RB and RFB, and lengthened RG and rsn, and the table below gives those sizes. The sums and figures in the later sections were made with the sizes before that work (RB and RFB 15 um, RG 10.5 um, rsn 14.175 um, no legs). Each sum below is set beside an ngspice figure of the schematic netlists written by `azomid netlist` (ngspice 45, the kit's corner libraries). Operating points come from benches/vgen.sp on bsamp_vgen and from a scratch operating-point deck of bsamp with its state set on VI. The thresholds come from the report Second cut of bsamp.

## Circuit

| Part | Devices | Size (um) | Fingers |
|---|---|---|---|
| CIN | cap_cmim | 26 x 26 | |
| Main chain MA1, MA2, MA3 (NMOS/PMOS, L = 0.13 um) | ma1n/ma1p, ma2n/ma2p, ma3n/ma3p | 6/12, 3/6, 1.5/3 | 6/6, 1/2, 1/1 |
| Header switch MPH (gate STBY, n-well on VDDH) | mph | 64/0.13 | 4 |
| CX | cap_cmim | 36 x 36 | |
| N-well divider, VX to NW to VSS | rnwt, rnwb | rhigh 0.5 x 50, 2 and 3 segments | |
| Sub amplifier and its cut-offs | msp, msn, mshc, mslc | 1.5, 4.8, 4.0, 4.0 at L = 0.13 | 1 each |
| Legs of the sub amplifier, SH to msp and msn to SL | rsu, rsd | rhigh 0.5 x 4 each | |
| RFB, RB | rfb, rb | rhigh 0.5 x 7.5 each | |
| CFB | cap_cmim | 7 x 7 | |
| Replica of MA1, every code (NMOS/PMOS) | mrn/mrp | 2/4 | 2/2 |
| Replica fingers of SELV0 and SELV1 | mrn0/mrp0, mrn1/mrp1 | 2/4, 4/8 | 2/2, 4/4 |
| SELV switches, cut-offs of the code fingers | msn0/msp0, msn1/msp1, mcn/mcp | 2/4, 4/8, 8/16 | 1/2, 2/4, 2/4 |
| Source degeneration of the replica | rsp, rsn | rhigh 4 x 13.05, 4 x 16.0 | |
| RG | rgh, rgl | rhigh 4 x 13 each | |
| VH and VL decoupling | ch, cl | cap_cmim 10 x 10 each | |

The chain, the buffer's first stage and every replica PMOS have their n-wells on NW. The replica's fingers have the finger width of MA1 (1 um NMOS, 2 um PMOS). The default code 1 switches in the SELV0 fingers, so the replica then holds 4/8 um, two thirds of MA1.

## Header switch

MPH is a switch and sets no current. At VSG = 1.0 V and a small drop the PMOS table gives 24.0 uA/um at ff_hot (L = 0.13 um, VDS = 50 mV), so 64 um has an on-resistance of 33 ohm. At the 185 uA that bsamp draws at ff_hot this is a drop of 6.1 mV, within the 10 mV that the plan allows. The schematic gives VX = 993.1 mV at ff_hot, a drop of 6.9 mV with the divider and the n-well bias of MPH included.

## N-well divider

The five segments are equal, so NW = 3/5 VX = 0.6 VX, which forward-biases the chain's PMOS by 0.4 VX, about 0.40 V. One segment of 0.5 x 50 um is 162 kohm at tt (rhigh sheet resistance with its end and width terms, tables/passives.csv), so the divider draws 1.23 uA at tt, 0.89 uA at ss_cold and 1.88 uA at ff_hot. tests/test_vgen.py holds the simulated NW/VX against 3/5.

## Generator

The replica's gates sit on VM, the middle of the two RG, so it biases itself at its own switching point. All of its current runs from VH through both RG to VL, so Va = I_rep RG.

| Corner | I_rep (uA) | RG (ohm) | I_rep RG (mV) | Va, vgen bench (mV) | VM (mV) | Va at codes 0 to 3 (mV) |
|---|---|---|---|---|---|---|
| tt | 12.60 | 3683 | 46.40 | 46.38 | 550.2 | 34.0, 46.4, 54.3, 60.1 |
| ss_cold | 3.63 | 5111 | 18.55 | 18.55 | 537.7 | 12.3, 18.5, 22.9, 26.2 |
| ss_hot | 9.73 | 4013 | 39.05 | 39.02 | 547.2 | 27.7, 39.0, 46.4, 52.0 |
| ff_cold | 17.67 | 3085 | 54.51 | 54.52 | 553.6 | 40.9, 54.5, 63.0, 69.1 |
| ff_hot | 30.71 | 2422 | 74.38 | 74.37 | 562.8 | 56.7, 74.4, 85.5, 93.5 |

RG is the rhigh hand formula of tables/passives.csv at the corner's passive section and temperature. The bench feeds VX from VDD and NW from 0.6 VDD.

Without degeneration Va spanned 10.9 mV at ss_cold to 68.5 mV at ff_hot, and the thresholds followed it from 23 to 43 mV, wider than the 30 to 42 mV target. The source resistors rsp and rsn take 23 to 25 mV of gate drive from the replica at ss_cold and 92 to 100 mV at ff_hot, so they cut the fast corners' current most. With 1 kohm and 2 kohm of degeneration (scratch runs) the ratio of Va between ff_hot and ss_hot fell from 2.45 to 2.15. Symmetric degeneration moved VM below MA1's switching point at the fast corners, where the low state's threshold then rose 5 mV above the high state's. rsn is therefore 9 % longer than rsp, which balanced the two states at ff_hot (42/41 mV).

Longer degeneration compresses Va further and keeps the passive crossings inside the row. With msp at 4 um it also cost the extracted core at ss_cold through a larger Va there, and the first sizing kept the shortest. Scratch runs of the threshold bench on the schematic with msp at 4 um (the release runs of the first row used 25-cycle steps, the others the bench's 45-cycle steps):

| rsp, rsn (um, w = 4) | RG (um) | Five corners (mV) | Crossings with the other passive corner (mV) | Extracted core at ss_cold, from rest and release (mV) |
|---|---|---|---|---|
| 4.35, 4.725 | 4.9 | 30 to 42 | 24 to 53 | 41/53, 80/80 |
| 13.05, 14.175 | 8.8 | 31 to 48 | 26 to 50 | not run |
| 21.75, 23.6 | 13.5 | 33 to 46 | 29 to 53 | 74/43, 48/80 |

Once msp was narrowed to 1.5 um (Sub amplifier while the loop toggles), the threshold at tt and 0.9 V fell below the offset budget, and Va had to rise there. Scratch runs with msp at 1.5 um, the extracted core in bsamp at the five corners and the schematic at tt and 0.9 V:

| rsp, rsn (um, w = 4) | RG (um) | Extracted core, five corners (mV) | Extracted core at ss_cold, from rest and release (mV) | tt at 0.9 V (mV) | Current at ff_hot (uA) |
|---|---|---|---|---|---|
| 4.35, 4.725 | 4.9 | ss_cold only | 31/38, 35/35 | 23/25 | not run |
| 4.35, 4.725 | 7.0 | 35 to 53 | 37/44, 35/35 | 31/29 | 185 |
| 13.05, 14.175 (chosen) | 10.5 | 35 to 48 | 38/45, 35/35 | 31/29 | 170 |

The middle degeneration gives the same Va at tt and 0.9 V (27.5 mV) as RG alone at 7.0 um, with 12 % less Va at ff_hot, so the fast corners stay nearer the target. rsn remains 9 % longer than rsp, and the two states at ff_hot differ by 1 mV on both kinds of netlist. At the crossings (Threshold of bsamp at the crossings) this sizing misses at ss_cold_bcs, 20 to 27 mV with Va at 13.4 mV. ss_cold_0v9 lies at 48 to 60 mV and ss_hot_bcs, which the first sizing missed, at 26 to 28 mV, both with the bench judging on two grids.

The generator draws I_rep from VX, so its power is about VX I_rep, 12.6 uW at tt and 30.7 uW at ff_hot, against the 4.5 uW stretch row. The plan expected this miss once the replica is sized for the offset.

## Rest point of VI and the threshold

RB and RFB are equal, so VI rests at VM + Va/2 or VM - Va/2. At tt that is 22.5 mV, and the schematic gives +19.6 and -20.5 mV. The rest falls short because the sub amplifier drops part of Va across its devices while it carries Va/(RB + RFB), about 0.23 uA at tt. At ss_cold, where the sub amplifier is weakest, VI rests at +5.0 and -5.2 mV against a hand sum of 9.1 mV. A wider sub amplifier would raise the rest offset at ss_cold, but msp is held at 1.5 um for the reason in the next section.

CIN shares the carrier with CFB and the gate of MA1. CIN is 1018 fF and CFB 74.6 fF at tt, and MA1's gate is 6 x 1.56 + 12 x 1.26 = 24.5 fF (tables at L = 0.13 um near the switching point), so VI/VIN = 1018/(1018 + 74.6 + 24.5) = 0.91 with VS held. The static threshold at VIN is then (Va/2)/0.91, 24.7 mV at tt. The threshold bench gives 33 and 37 mV, so the chain's need to flip within a half period adds 8 to 12 mV at tt. At ss_cold that share is larger (rest offset 5 mV, threshold 28 to 34 mV), and at ff_hot about the same (rest offset 32 to 34 mV, threshold 46 to 47 mV).

The threshold window and the current pulled MA1 in opposite directions in scratch runs of the schematic with the first generator (rsp 4.35 um, RG 4.9 um) and msp at 4 um:

| MA1 (um) | Threshold range, five corners (mV) | Current at ff_hot (uA) |
|---|---|---|
| 4/8 | 29 to 45 | 153 (a smaller replica) |
| 5/10 | 31 to 46 | 161 (a smaller replica) |
| 6/12 | 30 to 42 | 211 |

## Sub amplifier while the loop toggles

While the carrier toggles the loop, VI's mean lies halfway between VM and the mean of VS, since RB and RFB are its only DC paths. VS carries the carrier from VI through CFB and the edges of VO through the gate overlap of msp and msn, several times the swing between VH and VL at ss_cold. msp and msn switch with VO, so they rectify that swing, and the stronger of the two sets where the mean of VS settles. With VO low msp has VH, about 0.55 V, of gate drive, and with VO high msn has VDD - VL, about 0.48 V, so at 4 um msp pulled the mean of VS above VH. VI's mean then settled 5 to 7 mV above VM at ss_cold and the chain lost edges, from either state (Second cut of bsamp, Extraction at ss_cold).

msp is therefore 1.5 um beside msn's 4.8 um. At ss_cold with the extracted core, VI's mean then stays within 1.5 mV of VM through the release steps down to 35 mV. msp at 1.75 and 2.0 um kept it within 2 mV, but with RG at 7.0 um their releases at ss_cold read 48 and 60 mV in the high state with the bench judging on one grid, as it then did, where VOUT's rising edges fell on the start of the judged cycles (Second cut of bsamp, Judging window and the carrier's phase). Widening msn moves the balance the same way but adds load on VO. With msp at 2.0 um and msn at 6.0 um the mean overshot to 1.4 to 3.7 mV below VM on the schematic with the wiring added as capacitors.

The narrower msp also removed a pull that had raised the threshold at tt and 0.9 V. That is why RG and the degeneration grew (Generator).

## Current at ff_hot

From an operating point of bsamp at ff_hot in the low state, with 0 V sources in series with MA1's PMOS and rsp:

| Branch | Current (uA) | Budget (uA) |
|---|---|---|
| MA1 | 149 | 140 (main chain) |
| MA2, MA3, buffer, sub amplifier | under 2 | 23 |
| Replica | 30 | 40 |
| N-well divider | 1.9 | 2 |
| In all, I(VDD) | 182 | 220 (target), 300 (limit) |

MA1 is over its budget line by 9 uA, and the whole is within the target with 38 uA to spare. The threshold bench gives 185 uA at rest in the high state.

## Offset between VM and MA1 at tt and 0.9 V

The switching point takes about half of each device's VT mismatch, 3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS over sqrt(WL):

- Replica at code 1 (4/8 um): 0.5 sqrt((3.9/sqrt(0.52))^2 + (2.2/sqrt(1.04))^2) = 2.91 mV.
- MA1 (6/12 um): 0.5 sqrt((3.9/sqrt(0.78))^2 + (2.2/sqrt(1.56))^2) = 2.38 mV.
- Together 3.76 mV at VI, 4.1 mV at VIN, so three sigma is 12.4 mV.

Each state's threshold at tt and 0.9 V must therefore stay above 15 + 12.4 = 27.4 mV. The schematic gives 31 and 29 mV (high and low state). With the replica at half this width the sum was 15.4 mV, asking for 30.4 mV against the 29 and 30 mV that it gave, so the replica was doubled with RG, rsp and rsn halved. The resistors' own mismatch is not counted here, since the kit gives mismatch coefficients for the MOS devices only (Mismatch of the lv MOS devices).

## Finger counts

Magic extracts every finger as a device of its own, so DC devices keep few fingers. MPH has four fingers of 16 um. The chain and the replica keep the finger width of MA1, which the finger study showed to matter (Device tables of the lv MOS devices). The extracted core holds 33 MOS devices and 277 wiring resistors (`make unit-time`), against 43 and 228 for the first core.

## Standby

In standby MPH sees 1.2 V on its gate and 1.0 V on its source, so it is in super cut-off and VX, the divider, the chain and the generator lose their supply. VI is held at VSS and RB pulls VM with it. The code fingers also have cut-offs at both rails (mcp and mcn), which matter only while VX stays up, as it does with the header switch removed. The buffer's second stage, the only stage on VDD, is cut by its NMOS footer. The standby current itself is measured by the standby bench of a later part.
