bsamp_core loop states and carrier response
* VH and VL are bench sources around VM, which a scratch replica of MA1 on VX gives.
* Each transient starts from one stable state, set with .ic on VI (no uic), settles for
* tsettle with no carrier, then runs the carrier. `azomid core-loop` reads the waveforms.

.param va=0.015
.param fc=433e6
* Largest time step, 58 points a carrier period. At 80 ps the toggling amplitudes at ss_cold
* and the release at ff_hot moved (Transient unit time and the CI budget, Solver settings).
.param tmax=40p
.param tsettle=150n
.param amp=0.08
.param amp_after=0.08
.param trelease=1
.param vi0=0.6
.csparam offset='va'
.csparam maxstep='tmax'

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
BIN vin 0 v='vdd/2 + (time < trelease ? amp : amp_after) * u(time - tsettle) * sin(2*pi*fc*(time - tsettle))'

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

* Starting points a distance Va from the VM of the operating point, one in each state
op
let start_high = v(vm) + offset
let start_low = v(vm) - offset
set start_high = "$&start_high"
set start_low = "$&start_low"

foreach state high low
  strcmp is_low $state "low"
  if $is_low = 0
    alterparam vi0=$start_low
  else
    alterparam vi0=$start_high
  end

  * 60 carrier cycles at 80 mV, then at 15 mV
  alterparam trelease=1
  foreach amplitude 0.08 0.015
    alterparam amp=$amplitude
    alterparam amp_after=$amplitude
    reset
    tran 20p 288.6n 0 $&maxstep
    wrdata core_{$state}_{$amplitude}.txt v(vout) v(xdut.vi) v(vx) v(vm)
  end

  * 30 cycles at 80 mV, then 40 at 25 mV
  alterparam amp=0.08
  alterparam amp_after=0.025
  alterparam trelease=219.28n
  reset
  tran 20p 311.7n 0 $&maxstep
  wrdata core_{$state}_release.txt v(vout) v(xdut.vi) v(vx) v(vm)
end
.endc
