bsamp_core at one carrier amplitude from both stable states
* The same source, replica and state setting as the core loop bench, with the amplitude as a parameter,
* so a sweep of the smallest toggling amplitude runs one deck per amplitude.

.param va=0.015
.param fc=433e6
* Largest time step, 58 points a carrier period. At 80 ps the toggling amplitudes at ss_cold
* and the release at ff_hot moved (Transient unit time and the CI budget, Solver settings).
.param tmax=40p
.param tsettle=150n
.param amp=0.08
.param vi0=0.6
.csparam offset='va'
.csparam maxstep='tmax'

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
BIN vin 0 v='vdd/2 + amp * u(time - tsettle) * sin(2*pi*fc*(time - tsettle))'

xdut vdd vddh 0 vin vout stby stby_n vh vl vx bsamp_core
CLOAD vout 0 20f

* REPLICA OF MA1 AND LADDER STAND-IN
XRN vm vm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRP vm vm vx vdd sg13_lv_pmos w=4u l=0.13u ng=2
BVH vh 0 v='v(vm) + va'
BVL vl 0 v='v(vm) - va'

.ic v(xdut.vi)={vi0}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let start_high = v(vm) + offset
let start_low = v(vm) - offset
set start_high = "$&start_high"
set start_low = "$&start_low"

* 60 carrier cycles after the settling time
foreach state high low
  strcmp is_low $state "low"
  if $is_low = 0
    alterparam vi0=$start_low
  else
    alterparam vi0=$start_high
  end
  reset
  tran 20p 288.6n 0 $&maxstep
  wrdata step_{$state}.txt v(vout) v(xdut.vi) v(vx) v(vm)
end
.endc
