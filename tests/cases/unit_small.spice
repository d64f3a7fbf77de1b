* an extracted-style bsamp_core in miniature, counted by hand:
* 3 MOS (one written on two lines), 4 wiring resistors, 2 rhigh, 3 capacitors (one cap_cmim), 1 tie
.subckt other A B
X0 A B B B sg13_lv_nmos w=1u l=0.13u
R0 A B 10
.ends other
.subckt bsamp_core VDD VSS VIN VOUT
X0 n1 VIN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 n1 VIN VDD VDD sg13_lv_pmos
+ w=4u l=0.13u
x2 VOUT n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 VIN vs VSS rhigh l=5u w=0.5u b=0
X4 vs VOUT VSS rhigh l=5u w=0.5u b=0
X5 VIN n1 cap_cmim l=7u w=7u
X6 VSS VSS ptap1 w=1u l=1u
R0 VDD VDD__t1 12.5
R1 VDD__t1 VDD__t2 3.1
r2 n1 n1__t0 40
Rw3 VSS VSS__t0 0.7
C0 n1 VSS 1.2f
C1 VOUT 0 0.8f
* a comment line is not a device
.ends bsamp_core
