bsamp rest point of one state, or one run from rest at one carrier amplitude, for the detect study
* A rest run (rest=1) starts VI a distance Va from VM on the side of the state (high=1 above VM) and settles
* for 400 ns with no carrier. A carrier run (rest=0) starts from the rest point given as vi0, settles for 2
* cycles with no carrier and holds the amplitude amp for cycles more cycles. VOUT toggles when it crosses
* VDD/2 in both directions in each of the last 20 cycles, judged as in the threshold bench on two grids of
* cycles half a period apart. The mode is read back through the sources VMODE and VSIDE, since the control
* section can't read a parameter.

.param fc=433e6
.param period='1/fc'
.param tsettle='2*period'
.param amp=0
.param vi0=0.5
.param rest=1
.param high=1
.param cycles=50

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VMODE mode 0 {rest}
VSIDE side 0 {high}
VCYCLES count 0 {cycles}
VAMP level 0 {amp}
BIN vin 0 v='vdd/2 + u(time - tsettle) * sin(2*pi*fc*(time - tsettle)) * amp'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)={vi0}

.control
set period = 2.3094688e-09
let x = 2 * $period
set tsettle = "$&x"
set tlong = 400e-9

op
let x = v(vdd) / 2
set half = "$&x"
let x = v(mode)
set rest = "$&x"
let x = v(count)
set cycles = "$&x"
let x = 1000 * v(level)
set amv = "$&x"

if $rest > 0.5
  * REST: start a distance Va from VM on the state's side and settle with no carrier
  if v(side) > 0.5
    let x = v(xdut.vm) + (v(xdut.vh) - v(xdut.vl)) / 2
  else
    let x = v(xdut.vm) - (v(xdut.vh) - v(xdut.vl)) / 2
  end
  alterparam vi0=$&x
  reset
  tran 1n $tlong 0 1n
  meas tran vi_rest find v(xdut.xcore.vi) at=$tlong
  meas tran vm_rest find v(xdut.vm) at=$tlong
  meas tran vh_rest find v(xdut.vh) at=$tlong
  meas tran vl_rest find v(xdut.vl) at=$tlong
  meas tran vout_rest find v(vout) at=$tlong
  * VI's drift over the last 100 ns, to show that the rest has settled
  meas tran vi_before find v(xdut.xcore.vi) at=300e-9
  let x = vi_rest
  echo "vi_rest_v = $&x"
  let x = vm_rest
  echo "vm_rest_v = $&x"
  let x = 500 * (vh_rest - vl_rest)
  echo "va_rest_mv = $&x"
  let x = vout_rest
  echo "vout_rest_v = $&x"
  let x = 1000 * (vi_rest - vi_before)
  echo "vi_drift_mv = $&x"
else
  * CARRIER: one run from rest at one amplitude
  let x = $tsettle + $cycles * $period
  set tend = "$&x"
  tran 20p $tend 0 40p

  * JUDGE: both crossings of VDD/2 in each of the 20 cycles before the end, on two grids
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
    let inside = (moment ge ($tend - (20 - k) * $period)) * (moment lt ($tend - (19 - k) * $period))
    if vecmax(up * inside) < 1
      let up_a = 0
    end
    if vecmax(down * inside) < 1
      let down_a = 0
    end
    let inside = (moment ge ($tend - (20.5 - k) * $period)) * (moment lt ($tend - (19.5 - k) * $period))
    if vecmax(up * inside) < 1
      let up_b = 0
    end
    if vecmax(down * inside) < 1
      let down_b = 0
    end
    let k = k + 1
  end
  let ok = ((up_a + up_b) gt 0) * ((down_a + down_b) gt 0)
  echo "amplitude_mv = $amv"
  echo "toggles = $&ok"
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
