bsamp transient unit: 60 carrier cycles at 433 MHz from the high state
* The CI time line is counted in these units. `make unit-time` runs it on bsamp with the extracted core.

.param fc=433e6
* Largest time step, 58 points a carrier period. At 80 ps the toggling amplitudes at ss_cold
* and the release at ff_hot of the first core moved (Transient unit time and the CI budget, Solver settings).
.param tmax=40p
.param amp=0.08
.csparam maxstep='tmax'

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
BIN vin 0 v='vdd/2 + amp * sin(2*pi*fc*time)'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)=0.56

.control
tran 20p 138.57n 0 $&maxstep
rusage time
.endc
