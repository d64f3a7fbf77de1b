* Stand-in for bsamp in tests of the threshold bench: a Schmitt trigger on VIN with a hysteresis of
* +-fake_k about VDD/2, so it toggles on every cycle exactly when the amplitude exceeds fake_k.
* VI is its memory node, which the bench's .ic sets; VH, VL, VM, VX and NW are sources.
.param fake_k=0.0334
.subckt bsamp VDD VDDH VSS VIN VOUT STBY STBY_N SELV0 SELV1
XCORE VIN VOUT VDD VSS fake_core
BVM VM VSS v=0.5*v(VDD)
BVH VH VSS v=v(VM)+0.015
BVL VL VSS v=v(VM)-0.015
BVX VX VSS v=v(VDD)
BNW NW VSS v=0.6*v(VDD)
RDD VDD VSS 10k
.ends bsamp
.subckt fake_core VIN VOUT VDD VSS
BQ Q VSS v=0.5+0.5*tanh(2000*(v(VIN) - 0.5*v(VDD) + fake_k*tanh(50*(v(VI) - 0.5))))
RQ Q VI 1k
CQ VI VSS 10f
BOUT VOUT VSS v=v(VDD)*(1 - v(VI))
.ends fake_core
