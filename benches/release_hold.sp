bsamp release held: 60 mV for 50 cycles, then one amplitude for 250 cycles, and whether VOUT still toggles
* The threshold bench steps its release down 40 cycles a step, and VI's mean is still drifting at the end of a step
* near the release. This deck holds one amplitude long enough for the mean to settle, for the design equations'
* release, which is the amplitude at which a toggling loop keeps toggling for good. It runs outside sign-off.

.param fc=433e6
.param period='1/fc'
.param hold=30
.param vi0=0.5
.param t1='5n + 50*period'

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
BIN vin 0 v='vdd/2 + u(time - 5n) * sin(2*pi*fc*(time - 5n)) * (time < t1 ? 0.06 : 1e-3 * hold)'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)={vi0}

.control
set period = 2.3094688e-09
let x = 5e-9 + 300 * $period
set tend = "$&x"
let x = $tend - 20 * $period
set tjudge = "$&x"

* Start in the high state
op
let x = v(vdd) / 2
set half = "$&x"
let x = v(xdut.vm) + (v(xdut.vh) - v(xdut.vl)) / 2
alterparam vi0=$&x
reset
tran 20p $tend 0 20p

* JUDGE over the last 20 cycles
meas tran top max v(vout) from=$tjudge to=$tend
meas tran bottom min v(vout) from=$tjudge to=$tend
meas tran vi_mean avg v(xdut.xcore.vi) from=$tjudge to=$tend
meas tran vm_mean avg v(xdut.vm) from=$tjudge to=$tend
let x = (top gt $half) * (bottom lt $half)
echo "toggles = $&x"
let x = 1000 * (vi_mean - vm_mean)
echo "vi_shift_mv = $&x"
.endc
