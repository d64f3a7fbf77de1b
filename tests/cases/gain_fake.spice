* Stand-in for bsamp in tests of the gain bench: a comparator of VIN against VDD/2 + offset, where the offset
* is fake_high (mV) when the bench starts it from the high state and fake_low from the low state. VOUT is a
* full-swing square at the carrier with a duty cycle of 0.5 - asin(offset/A)/pi, and quiet when A < |offset|.
* With fake_half=1 VOUT is instead a full-swing square at half the carrier, whatever the input.
.param fake_high=0 fake_low=0 fake_half=0 fake_swing=1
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
* VI only remembers the state that the bench set
CI VI VSS 1p
RI VI VSS 1e15
BOFF OFF VSS v='1e-3 * (v(VI) > 0.5*v(VDD) ? fake_high : fake_low)'
BQ Q VSS v='fake_half > 0.5 ? 0.5 + 0.5*tanh(200*sin(pi*433e6*time)) : 0.5 + 0.5*tanh(20000*(v(VIN) - 0.5*v(VDD) - v(OFF)))'
BOUT VOUT VSS v='fake_swing * v(VDD) * v(Q)'
.ends fake_core
