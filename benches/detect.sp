bsamp detect: a 15 mV carrier leaves VOUT quiet and an 80 mV carrier toggles it, from each stable state, for one sample
* Each state is set with .ic on VI (no uic) at VM plus or minus a share of Va in that state, the share being the
* nominal block's own rest at tt and 0.9 V, so that a sample starts within a fraction of a mV of its own rest. Each
* run settles for 10 cycles with no carrier, holds 15 mV for 80 cycles and then 80 mV until VOUT has toggled
* in each of 20 cycles in a row, judged after every cycle from the 20th, for at most 100 cycles. The sample passes
* when the two rests differ in VOUT's level and in the sign of VI - VM, no crossing of VDD/2 by VOUT follows
* the onset of 15 mV in either state, and 80 mV toggles VOUT from both.

.param fc=433e6
.param period='1/fc'
.param tsettle='10*period'
.param tloud='tsettle + 80*period'
.param quiet=0.015
.param loud=0.08
.param vi0=0.5

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
BIN vin 0 v='vdd/2 + u(time - tsettle) * sin(2*pi*fc*(time - tsettle)) * (time < tloud ? quiet : loud)'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)={vi0}

.control
set period = 2.3094688e-09
let x = 10 * $period
set tsettle = "$&x"
let x = $tsettle + 80 * $period
set tloud = "$&x"
let x = $tloud + 20 * $period
set tfirst = "$&x"
let x = $tloud + 100 * $period
set tlast = "$&x"
let x = $tloud - 20 * $period
set tmean = "$&x"

* REST SHARES of Va, nominal extracted bsamp at tt and 0.9 V (VI - VM of +10.05 and -9.59 mV at Va = 32.4 mV)
set share_high = 0.310
set share_low = 0.296

* First starting points at each state's share of Va from VM, from whichever state the operating point found
op
let x = v(vdd) / 2
set half = "$&x"
let x = v(xdut.vm) + $share_high * (v(xdut.vh) - v(xdut.vl)) / 2
set start_high = "$&x"
let x = v(xdut.vm) - $share_low * (v(xdut.vh) - v(xdut.vl)) / 2
set start_low = "$&x"

set passed = 1
set garbled = 0
foreach state high low
  strcmp is_low $state "low"
  if $is_low = 0
    alterparam vi0=$start_low
  else
    alterparam vi0=$start_high
  end

  * The state's own VM, VH and VL, from the operating point with VI held at the start, three times over. VX and
  * VM follow the chain's current, which differs by state and with VI, so a start taken from the other state's
  * operating point lies about half a mV off, and which state the first operating point finds is not fixed. With one
  * pass, two runs of one sample on one netlist rested 0.1 mV apart. Each pass brings the start nearer its point.
  set pass = 0
  while $pass < 3
    reset
    tran 1p 1p
    if $is_low = 0
      let x = v(xdut.vm)[0] - $share_low * (v(xdut.vh)[0] - v(xdut.vl)[0]) / 2
    else
      let x = v(xdut.vm)[0] + $share_high * (v(xdut.vh)[0] - v(xdut.vl)[0]) / 2
    end
    alterparam vi0=$&x
    let x = $pass + 1
    set pass = "$&x"
  end

  reset
  delete all
  stop when time > $tfirst
  tran 20p $tlast 0 40p

  * REST at the end of the settling
  meas tran vi_rest find v(xdut.xcore.vi) at=$tsettle
  meas tran vm_rest find v(xdut.vm) at=$tsettle
  meas tran vout_rest find v(vout) at=$tsettle
  let x = 1000 * (vi_rest - vm_rest)
  set rest_mv = "$&x"
  let x = 1000 * vout_rest
  set vout_mv = "$&x"
  let x = vi_rest gt vm_rest
  set side_$state = "$&x"
  let x = vout_rest gt $half
  set level_$state = "$&x"

  * QUIET: every crossing of VDD/2 from the onset of 15 mV to the end of its 80 cycles
  let above = v(vout) gt $half
  let last = length(above) - 1
  let before = last - 1
  let now = above[1,$&last]
  let was = above[0,$&before]
  let moment = time[1,$&last]
  let inside = (moment gt $tsettle) * (moment le $tloud)
  let x = mean(abs(now - was) * inside) * length(now)
  set crossings = "$&x"
  meas tran vi_quiet avg v(xdut.xcore.vi) from=$tmean to=$tloud
  meas tran vm_quiet avg v(xdut.vm) from=$tmean to=$tloud
  let x = 1000 * (vi_quiet - vm_quiet)
  set mean_mv = "$&x"

  * LOUD: 20 toggling cycles in a row, judged after every cycle from the 20th after the onset of 80 mV
  * Each cycle is judged on two grids half a period apart, so that an edge near a cycle boundary is not lost.
  set toggled = 0
  set cycles = 20
  while $toggled = 0
    if $cycles > 20
      let x = $tloud + $cycles * $period
      set tnext = "$&x"
      delete all
      stop when time > $tnext
      resume
    end
    let tend = $tloud + $cycles * $period
    let above = v(vout) gt $half
    let last = length(above) - 1
    let before = last - 1
    let now = above[1,$&last]
    let was = above[0,$&before]
    let moment = time[1,$&last]
    let up = now * (1 - was)
    let down = was * (1 - now)
    let up_a = 1
    let down_a = 1
    let up_b = 1
    let down_b = 1
    let k = 0
    while k < 20
      let inside = (moment ge (tend - (20 - k) * $period)) * (moment lt (tend - (19 - k) * $period))
      if vecmax(up * inside) < 1
        let up_a = 0
      end
      if vecmax(down * inside) < 1
        let down_a = 0
      end
      let inside = (moment ge (tend - (20.5 - k) * $period)) * (moment lt (tend - (19.5 - k) * $period))
      if vecmax(up * inside) < 1
        let up_b = 0
      end
      if vecmax(down * inside) < 1
        let down_b = 0
      end
      let k = k + 1
    end
    let x = ((up_a + up_b) gt 0) * ((down_a + down_b) gt 0)
    set toggled = "$&x"
    if $toggled = 0
      if $cycles >= 100
        set toggled = 2
      else
        let x = $cycles + 1
        set cycles = "$&x"
      end
    end
  end
  if $toggled = 2
    set toggled = 0
    echo "detect: $state state, 80 mV does not toggle VOUT in 20 cycles in a row within 100 cycles"
  end

  * The first crossing after the onset of 80 mV, in cycles from it
  let inside = moment gt $tloud
  let x = vecmax(abs(now - was) * inside)
  if x > 0
    let first = vecmin(moment + 1 - abs(now - was) * inside)
    let x = floor((first - $tloud) / $period) + 1
    set first = "$&x"
  else
    set first = 0
  end

  * GARBLED WAVEFORMS
  * A NaN compares false both ways, so it would read as a quiet VOUT, and ngspice clamps a division by zero to
  * 1e32. Either voids the run: no pass is printed, and a lookup of a vector that does not exist is an error.
  let finite = vecmin((v(vout) ge -1e3) * (v(vout) lt 1e3) * (v(xdut.xcore.vi) ge -1e3) * (v(xdut.xcore.vi) lt 1e3))
  if finite < 1
    echo "Error: detect: $state state, VOUT or VI is not a number"
    set garbled = 1
  end

  if $crossings > 0
    set passed = 0
  end
  if $toggled = 0
    set passed = 0
  end
  echo "detect: $state state, VI - VM $rest_mv mV at rest, $crossings crossings at 15 mV, 80 mV toggles $toggled from cycle $first, judged at cycle $cycles"
  echo "vi_rest_{$state}_mv = $rest_mv"
  echo "vout_rest_{$state}_mv = $vout_mv"
  echo "vi_quiet_{$state}_mv = $mean_mv"
  echo "crossings_15mv_{$state} = $crossings"
  echo "toggles_80mv_{$state} = $toggled"
  echo "first_cycle_80mv_{$state} = $first"
  echo "judged_cycle_80mv_{$state} = $cycles"
end

* TWO RESTS, on either side of VM with VOUT at either level
if $side_high = $side_low
  echo "detect: both runs rest on the same side of VM"
  set passed = 0
end
if $level_high = $level_low
  echo "detect: both runs rest with VOUT at the same level"
  set passed = 0
end
if $garbled = 0
  echo "pass = $passed"
else
  let void = detect_garbled_waveform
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
