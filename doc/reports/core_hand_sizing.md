# Hand sizing of bsamp_core

bsamp_core is sized by hand until the device tables, the equations and the yield loop exist. The sizes are in design/bsamp.toml. Each sum below is set beside the ngspice figure of the schematic netlist, from operating points with the bench's replica of MA1 and VH and VL at VM ± 15 mV (scratch decks in the form of benches/core_loop.sp, ngspice 45, the kit's corner libraries, run for this report).

## Circuit

The main chain MA1 to MA3 (8/16, 3/6 and 1.5/3 um NMOS/PMOS, L = 0.13 um) runs on the virtual rail VX. The header MPH (160/0.5 um in 8 fingers of 20 um) mirrors the bias reference, a diode PMOS MPB (20/0.5 um, one finger of the same width) over three rhigh segments of 0.5 x 10 um, so the mirror ratio is 8. Its cut-off PMOS MPC is 64/0.13 um in 4 fingers. Both have a cut-off PMOS on VDD (MPC, MPCB) with its gate on STBY and its n-well on VDDH. The sub amplifier (0.5/0.3 um) sits between VH and VL through two NMOS cut-off switches on STBY_N and drives RFB (one rhigh, 0.5 x 5 um) and CFB (7 x 7 um) back to VI. CIN is 26 x 26 um and CX is 36 x 36 um. The buffer has a first stage on VX (1/2 um) and a second on VDD (2/4 um) with an NMOS footer on STBY_N. In standby an NMOS on STBY pulls VI to VSS.

## Switching point

A 1:2 inverter at L = 0.13 um switches at 0.51 of its rail (scratch dc sweep, 1/2 um at 1.0 V, tt). On VX this gives VM = 0.51 VX.

| Corner | VX (V) | 0.51 VX (V) | VM of the replica, ngspice (V) |
|---|---|---|---|
| tt | 0.947 | 0.483 | 0.479 |
| ss_cold | 0.991 | 0.505 | 0.495 |
| ff_hot | 0.821 | 0.419 | 0.415 |

The replica's n-well is on VDD as MA1's is, so both see the same back bias. With the n-well on VX instead, VM rises by 6 mV at tt.

## Crowbar current at the switching point

The current of MA1 at VM is the current density of a 1 um NMOS with its gate and drain at VM, times 8 um.

| Corner | density (uA/um) | hand sum (uA) | ngspice, MA1 with its input at VM (uA) |
|---|---|---|---|
| tt | 3.36 | 27 | 35 |
| ss_cold | 0.60 | 4.8 | 6.9 |
| ff_hot | 5.38 | 43 | 60 |

The hand sum is low by 25 to 30 % because MA1's drain sits above VM, where drain-induced barrier lowering adds current, and because the PMOS sets the same current at a slightly different drain voltage. The chain's whole current is set by the header at ff_hot, below.

## Header current from the reference

The reference current is (VDD - VSG)/R, with R = 3 (rsh l/(w - 0.04 um) + 2 x 80 ohm um / w) = 3 (21.7 rsh + 320 ohm). The sheet resistance of rhigh spans 891 ohm/sq (bcs, 85 C) to 1892 ohm/sq (wcs, -20 C).

| Corner | R, hand (kohm) | R, ngspice (kohm) | VSG (V) | I_ref, hand (uA) | I_ref, ngspice (uA) | header limit, 8 I_ref (uA) | header, ngspice (uA) |
|---|---|---|---|---|---|---|---|
| tt | 89.6 | 98.0 | 0.39 | 6.8 | 6.1 | 54 | 41 (triode) |
| ss_cold | 124 | 136 | 0.45 | 4.5 | 4.0 | 36 | 8.2 (triode) |
| ff_hot | 59.1 | 64.5 | 0.33 | 11.3 | 10.2 | 91 | 91 (saturated, at the loop's middle point) |

VSG is read from the operating point. The simulated resistance is 9 % above the hand sum at every corner, so the model's end term is larger than its 80 ohm um. At ff_hot MPH saturates and sets the chain's current, and VX falls to 0.82 V. At ss_cold the chain asks for 8 uA against a limit of 36 uA, so MPH is in triode with 9 mV across it and VX is 0.991 V.

The header was first drawn at 40/0.5 um with MPB at 5/0.5 um. With it, VX fell by 41 mV once a 120 mV carrier ran at ss_cold, VM fell with it, and VI, which follows VH only through RFB and a weak sub amplifier, was left 33 mV above VM. The high state then needed 140 mV to toggle (schematic netlist). The four-times-wider header keeps the same ratio and brings the high state at ss_cold to 100 mV.

## Finger counts

Magic extracts every finger as a device of its own, and each finger adds wire pieces where it joins its net, so the DC devices are drawn with the fewest fingers that their layout and matching allow. The chain, the sub amplifier and the buffer keep the fingers that their speed and their short chain wires need.

| Device | Size (um) | Fingers | Why |
|---|---|---|---|
| MPB | 20/0.5 | 1 | the unit of the header mirror, one 20 um finger |
| MPH | 160/0.5 | 8 | eight fingers equal to MPB's, so the 8:1 mirror is built of equal units |
| MPC | 64/0.13 | 4 | a switch with no matching need; 16 um fingers are the fewest that stand in the 20 um header row, since three would be 21.33 um |
| MPCB | 2/0.13 | 1 | already one finger |

With 32, 16 and 4 fingers on MPH, MPC and MPB the extracted core held 82 MOS devices and 353 wiring resistors. With the counts above it holds 43 and 228 (Transient unit time and the CI budget). A PMOS group 20 um tall puts the far end of its P+ active more than 20 um from a tie below it (LU.a), so the header row gets a second n-well tie above its drain pads.

## Va at VI and the threshold at VIN

VI shares the charge of CIN with CFB and the gate of MA1. CIN is 1.5 fF/um2 x 676 um2 plus 40 aF/um x 104 um, 1018 fF. CFB is 75 fF and MA1's gate capacitance at tt is 6.7 fF. With VS held, VI/VIN = 1018/(1018 + 75 + 7) = 0.93. The sub amplifier is weak at 433 MHz, so VS follows VI in part and CFB loads VI less.

| Corner | VI/VIN, ngspice (15 mV carrier, last 20 cycles) |
|---|---|
| tt | 0.908 |
| ss_cold | 0.969 |
| ff_hot | 0.889 |

With Va = 15 mV at VI, the static threshold at VIN is 15/0.91 = 16.5 mV at tt. The threshold that the chain shows at 433 MHz is much higher, because the chain must also flip within a half period. The core loop bench gives the figures at the corners (First view of bsamp_core after extraction).

## Output buffer

The second buffer stage drives 20 fF. At ss_cold its 4 um PMOS and 2 um NMOS each carry about 370 uA fully on, so a half swing takes 20 fF x 0.5 V / 370 uA = 27 ps, against a half period of 1.15 ns. The first stage, on VX, loads VO with about 3 fF of gate.

## Standby

In standby MPC and MPCB see 1.2 V on their gates and 1.0 V on their sources, so they are in super cut-off, and the chain on VX is fed only by their leakage. VI is held at VSS, so N1 is high, N2 low, VO high, the first buffer output low and VOUT high. The second buffer stage, the only one on VDD, is cut by its NMOS footer. The sub amplifier's switches open, so VS follows VI down through RFB. Removing MPCB leaves the path from VDD through MPB and rref to VSS, which carries (VDD - VSG)/R, 5.4 uA at tt in active mode. The standby current itself is measured by the standby bench of a later part.
