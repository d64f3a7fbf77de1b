bsamp gain at 433 MHz and 60 mV from each stable state, then down a staircase of amplitudes until VOUT is quiet
* Each state is set with .ic on VI (no uic). A first run of 400 ns with no carrier finds the rest point, which
* is then the .ic of the gain run. That run settles for 10 cycles with no carrier, holds 60 mV for 60 cycles,
* then steps down through the list below, 35 cycles a step, and stops at the first step after which VOUT
* stays on one side of VDD/2 for 20 cycles. The waveform goes to gain_STATE.txt, and azomid.gain reads the
* gain, the duty cycle of VOUT and VI's mean of each step from it.

.param fc=433e6
.param period='1/fc'
.param tsettle='10*period'
.param vi0=0.5
.param carrier=0

* STEPS, mV
.param s1=48 s2=40 s3=34 s4=29 s5=25 s6=21
.param t0='tsettle + 60*period'
.param tstep='35*period'
.param ramp=20p

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VENV env 0 pwl(0 60 {t0} 60 {t0+ramp} {s1} {t0+tstep} {s1} {t0+tstep+ramp} {s2} {t0+2*tstep} {s2} {t0+2*tstep+ramp} {s3}
+ {t0+3*tstep} {s3} {t0+3*tstep+ramp} {s4} {t0+4*tstep} {s4} {t0+4*tstep+ramp} {s5} {t0+5*tstep} {s5} {t0+5*tstep+ramp} {s6})
BIN vin 0 v='vdd/2 + carrier * u(time - tsettle) * sin(2*pi*fc*(time - tsettle)) * 1e-3 * v(env)'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)={vi0}

.control
set period = 2.3094688e-09
let x = 10 * $period
set tsettle = "$&x"
set tlong = 400e-9
let x = $tsettle + 60 * $period
set t0 = "$&x"
let x = 35 * $period
set tstep = "$&x"
let x = $t0 + 6 * $tstep
set tend = "$&x"
set wr_singlescale
set wr_vecnames

* Starting points a distance Va from VM, one on each side
op
let x = v(vdd) / 2
set half = "$&x"
let x = v(xdut.vm) + (v(xdut.vh) - v(xdut.vl)) / 2
set start_high = "$&x"
let x = v(xdut.vm) - (v(xdut.vh) - v(xdut.vl)) / 2
set start_low = "$&x"

foreach state high low
  strcmp is_low $state "low"
  if $is_low = 0
    alterparam vi0=$start_low
  else
    alterparam vi0=$start_high
  end

  * REST, WITH NO CARRIER
  alterparam carrier=0
  reset
  tran 1n $tlong 0 1n
  meas tran vi_rest find v(xdut.xcore.vi) at=$tlong
  meas tran vm_rest find v(xdut.vm) at=$tlong
  meas tran vin_swing pp v(vin)
  alterparam vi0=$&vi_rest
  let x = 1000 * (vi_rest - vm_rest)
  echo "vi_rest_{$state}_mv = $&x"
  let x = 1000 * vin_swing
  echo "vin_swing_rest_{$state}_mv = $&x"

  * 60 MV, THEN THE STAIRCASE
  * The run pauses at the end of each step and goes on only while VOUT still crossed VDD/2 in that step's
  * last 20 cycles.
  alterparam carrier=1
  reset
  delete all
  stop when time > $t0
  tran 20p $tend 0 40p
  set window = 0
  set going = 1
  while $going = 1
    let tnow = $t0 + $window * $tstep
    let tfrom = tnow - 20 * $period
    meas tran top max v(vout) from=$&tfrom to=$&tnow
    meas tran bottom min v(vout) from=$&tfrom to=$&tnow
    let quiet = (top lt $half) + (bottom gt $half)
    if quiet > 0
      set going = 0
      echo "gain: $state state, quiet after step $window, so the staircase ends there"
    else
      if $window = 6
        set going = 0
        echo "gain: $state state, still toggling at the last step"
      else
        let x = $window + 1
        set window = "$&x"
        let tnext = $t0 + $window * $tstep
        set tnext = "$&tnext"
        delete all
        stop when time > $tnext
        resume
      end
    end
  end
  let amp = v(env) * (time ge $tsettle)
  wrdata gain_{$state}.txt v(vout) v(xdut.xcore.vi) v(xdut.vm) v(vdd) amp
  echo "gain: $state state, written to gain_{$state}.txt"
end

* SIMULATED TIME of each analysis, which CI counts in transient units
foreach name $plots
  setplot $name
  strslice kind $name 0 4
  strcmp other $kind "tran"
  if $other = 0
    let x = 1e9 * time[length(time) - 1]
    echo "simulated: $name $&x ns"
  else
    echo "simulated: $name"
  end
end
echo "simulated: end"
.endc
