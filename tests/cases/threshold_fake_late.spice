* Stand-in for bsamp whose output comes late: the Schmitt trigger of threshold_fake.spice behind an ideal
* delay line of fake_delay. At 34 mV a hysteresis of 33.4 mV switches 0.22 of a period after the carrier's
* upward zero crossing, so a delay of 0.77 of a period puts VOUT's falling edges about 20 ps before the cycle
* boundaries of the bench's first grid, where the time step can move them to either side, and its rising edges
* near those of the second.
.param fake_k=0.0334
.param fake_delay=1.78n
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
BNOW NOW VSS v=v(VDD)*(1 - v(VI))
RSEND NOW SEND 100
TLATE SEND VSS LATE VSS Z0=100 TD={fake_delay}
RLOAD LATE VSS 100
BOUT VOUT VSS v=2*v(LATE)
.ends fake_core
