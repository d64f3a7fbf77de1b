* MA1 and the replica's NMOS of the flat extracted bsamp, as Magic names their fingers, in tests of the detect study
.subckt bsamp VDD VDDH VSS VIN VOUT STBY STBY_N SELV0 SELV1
X27 xcore_n1__a_9864_360t1 xcore_vi__label5xt6 VSS__label8xt49 VSS__label8xt50 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X35 VSS__label8xt52 xcore_vi__label5xt6 xcore_n1__a_9864_360t1 VSS__label8xt51 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X38 xcore_n1__a_9864_360t2 xcore_vi__label5xt6 VSS__label8xt52 VSS__label8xt53 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X41 VSS__label8xt55 xcore_vi__label5xt6 xcore_n1__a_9864_360t2 VSS__label8xt54 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X44 xcore_n1__a_9864_360t0 xcore_vi__label5xt6 VSS__label8xt47 VSS__label8xt46 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X46 VSS__label8xt49 xcore_vi__label5xt6 xcore_n1__a_9864_360t0 VSS__label8xt48 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X47 xcore_vi__label5xt0 STBY__label9xt0 VSS__label8xt41 VSS__label8xt40 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X52 xcore_n1__a_9864_360t3 xcore_vi__label5xt5 vx__label14xt8 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X56 vx__label14xt9 xcore_vi__label5xt5 xcore_n1__a_9864_360t3 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X57 xcore_n1__a_9864_360t4 xcore_vi__label5xt5 vx__label14xt9 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X61 vx__label14xt10 xcore_vi__label5xt5 xcore_n1__a_9864_360t4 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X63 xcore_n1__a_9864_360t5 xcore_vi__label5xt5 vx__label14xt10 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X71 vx__label14xt11 xcore_vi__label5xt5 xcore_n1__a_9864_360t5 nw__dw_3283_n344t0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X18 vl__label12xt4 vm__label13xt6 xvgen_nd__a_2556_64t0 VSS__label8xt17 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X22 xvgen_nd__a_2556_64t1 vm__label13xt6 vl__label12xt4 VSS__label8xt18 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X13 vl__label12xt5 vm__label13xt7 xvgen_ns0__a_1934_64t0 VSS__label8xt15 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X19 xvgen_ns0__a_1934_64t1 vm__label13xt7 vl__label12xt5 VSS__label8xt16 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X55 xcore_vi__label5xt1 vm__label13xt1 VSS__label8xt33 rhigh l=10u w=0.5u b=0 postsim=1
.ends bsamp
