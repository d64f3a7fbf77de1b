* three nets in pieces, for the coupling totals
.subckt small VSS N1 N2 VO
C0 n1__a_1_0t0 n2__a_2_0t0 0.5f
C1 n2__a_2_0n1 n1__a_1_0n0 2.5e-16
C2 n2__a_2_0t0 VO__label3xt0 1.2e-15
C3 n1__a_1_0t0 0 3f
C4 VSS__label0xt1 n1__a_1_0n0 1e-15
C5 n1__a_1_0t0 n1__a_1_0n0 9f
.ends small
