* Stand-in for bsamp in tests of the detect bench: a Schmitt trigger on VIN with a hysteresis of +-fake_k
* about VDD/2, whose memory node VI sits 20 mV above or below VM. It toggles on every cycle exactly when the
* amplitude exceeds fake_k. fake_extra adds to the hysteresis and fake_push to the trigger's input, so that a
* test can plant a late onset, a lost cycle, a kick or a lone state as a function of time.
.param fake_k=0.0334
.subckt bsamp VDD VDDH VSS VIN VOUT STBY STBY_N SELV0 SELV1
XCORE VIN VOUT VDD VSS VM fake_core
BVM VM VSS v=0.5*v(VDD)
BVH VH VSS v=v(VM)+0.015
BVL VL VSS v=v(VM)-0.015
BVX VX VSS v=v(VDD)
RDD VDD VSS 10k
.ends bsamp
.subckt fake_core VIN VOUT VDD VSS VM
BQ Q VSS v=v(VM) + 0.02*tanh(2000*(v(VIN) - 0.5*v(VDD) + fake_push + (fake_k + fake_extra)*tanh(500*(v(VI) - v(VM)))))
RQ Q VI 1k
CQ VI VSS 10f
BOUT VOUT VSS v=0.5*v(VDD)*(1 - tanh(1000*(v(VI) - v(VM))))
.ends fake_core
.param fake_extra=0
.param fake_push=0
