bsamp_core transient unit: 60 carrier cycles at 433 MHz from the high state
* The CI time line is counted in these units. `make unit-time` runs it on the extracted core.

.param va=0.015
.param fc=433e6
* Largest time step, 58 points a carrier period. At 80 ps the toggling amplitudes at ss_cold
* and the release at ff_hot moved (Transient unit time and the CI budget, Solver settings).
.param tmax=40p
.param amp=0.08
.csparam maxstep='tmax'

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
BIN vin 0 v='vdd/2 + amp * sin(2*pi*fc*time)'

xdut vdd vddh 0 vin vout stby stby_n vh vl vx bsamp_core
CLOAD vout 0 20f

XRN vm vm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRP vm vm vx vdd sg13_lv_pmos w=4u l=0.13u ng=2
BVH vh 0 v='v(vm) + va'
BVL vl 0 v='v(vm) - va'

.ic v(xdut.vi)=0.49

.control
tran 20p 138.57n 0 $&maxstep
rusage time
.endc
