* Stand-in for the flat extracted bsamp in tests of the detect study: a Schmitt trigger on VIN with a
* hysteresis of +-fake_k about VDD/2, which toggles on every cycle exactly when the amplitude exceeds fake_k.
* Its memory node is xcore_vi, as the study's decks name VI, and VM, VH, VL, VX and NW are sources. N1 is an
* inverter of VI with its switching point at 5.15/11 V, for the sweep of MA1's switching point.
.param fake_k=0.0334
.subckt bsamp VDD VDDH VSS VIN VOUT STBY STBY_N SELV0 SELV1
BVM vm VSS v=0.5*v(VDD)
BVH vh VSS v=v(vm)+0.015
BVL vl VSS v=v(vm)-0.015
BVX vx VSS v=v(VDD)
BNW nw VSS v=0.6*v(VDD)
BQ xcore_q VSS v=0.5+0.5*tanh(2000*(v(VIN) - 0.5*v(VDD) + fake_k*tanh(50*(v(xcore_vi) - 0.5*v(VDD)))))
RQ xcore_q xcore_vi 1k
CQ xcore_vi VSS 10f
BN1 xcore_n1 VSS v=0.45 - 10*(v(xcore_vi) - 0.47)
BOUT VOUT VSS v=v(VDD)*(1 - v(xcore_vi))
RDD VDD VSS 10k
.ends bsamp
