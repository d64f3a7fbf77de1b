fixed reference for the transient unit: a chain of eight inverters driven at 433 MHz for 600 cycles
* make unit-time runs this deck just before the unit, so that their ratio tracks the unit's netlist and not the
* host's speed. It runs ten times the unit's 60 cycles, which scatter less than one unit's worth on a shared host
* (Transient unit time and the CI budget, The count of a CI run). The deck must never change, or ratios from
* different commits can't be compared.

.param tmax=40p
.csparam maxstep='tmax'

.subckt stage in out vdd vss
XN out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
COUT out vss 8f
.ends stage

VDD vdd 0 1.0
BIN vin 0 v='0.5 + 0.08 * sin(2*pi*433e6*time)'
X1 vin n1 vdd 0 stage
X2 n1 n2 vdd 0 stage
X3 n2 n3 vdd 0 stage
X4 n3 n4 vdd 0 stage
X5 n4 n5 vdd 0 stage
X6 n5 n6 vdd 0 stage
X7 n6 n7 vdd 0 stage
X8 n7 vout vdd 0 stage

.control
tran 20p 1385.7n 0 $&maxstep
rusage time
.endc
