bsamp threshold from rest by bisection, and release from a toggling carrier, from each stable state
* Each state is set with .ic on VI (no uic). A first run of 400 ns with no carrier finds the rest point,
* which is then the .ic of every later run. Each later run settles for 2 cycles with no carrier, and a
* rest run then holds one amplitude for 50 cycles. The bisection tests the ends of its bracket only when it
* reaches them, or the top once within a quarter of the width, so a bracket of 32 mV mostly takes five runs
* and one of 16 mV four. The release run holds 60 mV for 50 cycles, steps to the threshold just found from
* rest and then down through the steps of the list below it, 40 cycles a step, because VI's mean takes about
* 20 cycles to settle after a step, and it stops at the first step that no longer toggles. It is not made where
* a run from rest at 60 mV or above stayed quiet, since its first 52 cycles are a run from rest at 60 mV, and
* the bisection already takes a quiet amplitude to mean that every smaller one is quiet too. VOUT toggles when
* it crosses VDD/2 in both directions in each of the last 20 cycles of a run or a step, judged on two grids
* of cycles half a period apart, so that an edge near a cycle boundary is not lost.

.param fc=433e6
.param period='1/fc'
.param tsettle='2*period'
.param amp=0.04
.param release=0
.param vi0=0.5

* RELEASE STEPS, mV, set by the control section before the release run
.param r1=60 r2=48 r3=40 r4=35 r5=31 r6=28 r7=26 r8=25 r9=24 r10=20
.param t0='tsettle + 50*period'
.param tstep='40*period'
.param ramp=20p

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VENV env 0 pwl(0 60 {t0} 60 {t0+ramp} {r1} {t0+tstep} {r1} {t0+tstep+ramp} {r2} {t0+2*tstep} {r2} {t0+2*tstep+ramp} {r3}
+ {t0+3*tstep} {r3} {t0+3*tstep+ramp} {r4} {t0+4*tstep} {r4} {t0+4*tstep+ramp} {r5} {t0+5*tstep} {r5} {t0+5*tstep+ramp} {r6}
+ {t0+6*tstep} {r6} {t0+6*tstep+ramp} {r7} {t0+7*tstep} {r7} {t0+7*tstep+ramp} {r8} {t0+8*tstep} {r8} {t0+8*tstep+ramp} {r9}
+ {t0+9*tstep} {r9} {t0+9*tstep+ramp} {r10})
BIN vin 0 v='vdd/2 + u(time - tsettle) * sin(2*pi*fc*(time - tsettle)) * (release > 0.5 ? 1e-3 * v(env) : amp)'

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.ic v(xdut.xcore.vi)={vi0}

.control
* Carrier period, run lengths and release steps; kept in shell variables, since every run makes a new plot
set period = 2.3094688e-09
let x = 2 * $period
set tsettle = "$&x"
set tlong = 400e-9
set tquiet = 300e-9
let x = $tsettle + 50 * $period
set trest = "$&x"
let x = $tsettle + 50 * $period
set t0 = "$&x"
let x = 40 * $period
set tstep = "$&x"
let x = $t0 + 10 * $tstep
set trelease = "$&x"
set steps = ( 48 40 35 31 28 26 25 24 20 )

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

  * REST: settle with no carrier, so that every later run starts from the rest point itself
  alterparam release=0
  alterparam amp=0
  reset
  tran 1n $tlong 0 1n
  meas tran vi_rest find v(xdut.xcore.vi) at=$tlong
  meas tran vm_rest find v(xdut.vm) at=$tlong
  meas tran vx_rest find v(xdut.vx) at=$tlong
  meas tran nw_rest find v(xdut.nw) at=$tlong
  meas tran vh_rest find v(xdut.vh) at=$tlong
  meas tran vl_rest find v(xdut.vl) at=$tlong
  meas tran vout_rest find v(vout) at=$tlong
  meas tran idd_rest avg i(vdd) from=$tquiet to=$tlong
  alterparam vi0=$&vi_rest
  let x = 1000 * vi_rest
  set vi_rest = "$&x"
  let x = 1000 * vm_rest
  set vm_rest = "$&x"
  let x = 1000 * vx_rest
  set vx_rest = "$&x"
  let x = 1000 * nw_rest
  set nw_rest = "$&x"
  let x = 500 * (vh_rest - vl_rest)
  set va_rest = "$&x"
  let x = 1000 * vout_rest
  set vout_rest = "$&x"
  let x = -1e6 * idd_rest
  set idd_rest = "$&x"

  * Phases: 0 tests the bracket's top, 1 its bottom, 2 bisects, 3 is the release run, 4 ends
  * The low state's threshold lies within a few mV of the high state's, so its bracket is half as wide around it
  if $is_low = 0
    set width = 16
    let x = $rest - 8
    if x < 5
      let x = 5
    end
    set lo = "$&x"
    let x = $lo + 16
    if x > 150
      let x = 150
    end
    set hi = "$&x"
  else
    set width = 32
    set lo = 30
    set hi = 62
  end
  set lo_tested = 0
  set hi_tested = 0
  set phase = 2
  set runs = 0
  set whole = 0
  set quiet = 0
  while $phase < 4
    if $phase = 3
      * The threshold from rest comes first, then the list below it. Where the loop falls quiet there, the
      * release lies above the threshold from rest, and the run is repeated through the whole list.
      if $whole = 0
        set shifted = ( $rest )
        set nsteps = 1
      else
        set shifted = ( )
        set nsteps = 0
      end
      foreach step $steps
        if $step < $rest
          set shifted = ( $shifted $step )
          let x = $nsteps + 1
          set nsteps = "$&x"
        else
          if $whole = 1
            set shifted = ( $shifted $step )
            let x = $nsteps + 1
            set nsteps = "$&x"
          end
        end
      end
      set k = 1
      while $k <= 10
        if $k <= $nsteps
          set value = $shifted[$k]
        end
        alterparam r$k=$value
        let x = $k + 1
        set k = "$&x"
      end
      alterparam release=1
      reset
      delete all
      stop when time > $t0
      tran 20p $trelease 0 40p
    else
      if $phase = 0
        set amv = $hi
      else
        if $phase = 1
          set amv = $lo
        else
          let x = floor(($lo + $hi) / 2)
          set amv = "$&x"
        end
      end
      let x = $amv / 1000
      alterparam release=0
      alterparam amp=$&x
      reset
      tran 20p $trest 0 40p
    end
    let x = $runs + 1
    set runs = "$&x"

    * JUDGE: both crossings of VDD/2 in each of the 20 cycles before a window's end
    * A rest run has one window, the release run one for 60 mV and one for each step. The release run pauses
    * at each window's end and goes on only while VOUT still toggles, since a quiet step ends the search.
    if $phase = 3
      let x = $nsteps + 1
      set windows = "$&x"
    else
      set windows = 1
    end
    set window = 0
    set release = 150
    set previous = 60
    set stepping = 1
    while $window < $windows
      if $phase = 3
        let tend = $t0 + $window * $tstep
        if $window > 0
          set tnext = "$&tend"
          delete all
          stop when time > $tnext
          resume
        end
      else
        let tend = $trest
      end
      let above = v(vout) gt $half
      let last = length(above) - 1
      let before = last - 1
      let now = above[1,$&last]
      let was = above[0,$&before]
      let moment = time[1,$&last]
      let up = now * (1 - was)
      let down = was * (1 - now)
      * Two grids of judged cycles, the second shifted by half a period. An edge that sits near a cycle
      * boundary of one grid, where the time step can move it to either side, lies mid-cycle in the other, and
      * a missed cycle inside both spans leaves a gap of two periods that empties a cycle of each grid.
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
      let ok = ((up_a + up_b) gt 0) * ((down_a + down_b) gt 0)
      set ok = "$&ok"

      * Release: the last step that still toggles, once 60 mV has toggled
      if $phase = 3
        if $stepping = 1
          if $ok = 0
            set stepping = 0
            if $window > 0
              set release = $previous
              if $window = 1
                if $whole = 0
                  echo "threshold: $state state, the threshold from rest does not toggle after 60 mV, so the whole list follows"
                  set whole = 2
                else
                  echo "threshold: $state state, $shifted[1] mV does not toggle after 60 mV, so 60 is printed"
                end
              end
            else
              echo "threshold: $state state, 60 mV does not toggle, so there is no release and the bracket end is printed"
            end
          else
            if $window > 0
              set previous = $shifted[$window]
            end
          end
        end
      end
      let x = $window + 1
      set window = "$&x"
      if $stepping = 0
        set window = $windows
      end
    end
    if $phase = 3
      if $stepping = 1
        echo "threshold: $state state, still toggling at the last step, which is printed"
        set release = $previous
      end
    else
      echo "threshold: $state state, $amv mV, toggles $ok"
      if $ok = 0
        if $amv >= 60
          set quiet = $amv
        end
      end
    end

    * NEXT PHASE
    * An end of the first bracket is tested only once the bisection has narrowed to it. Where it fails, the
    * bracket moves up by its width, at most to 150, or widens down to 5 mV, and its new end is again tested last.
    if $phase = 3
      set phase = 4
      if $whole = 2
        set whole = 1
        set phase = 3
      end
    else
      if $phase = 0
        set hi_tested = 1
        if $ok = 0
          if $hi >= 150
            echo "threshold: $state state, nothing up to 150 mV toggles, so the bracket end is printed"
            set rest = 150
            set phase = 3
          else
            set lo = $hi
            set lo_tested = 1
            let x = $hi + $width
            if x > 150
              let x = 150
            end
            set hi = "$&x"
            set hi_tested = 0
          end
        end
      end
      if $phase = 1
        set lo_tested = 1
        if $ok = 1
          if $lo <= 5
            echo "threshold: $state state, 5 mV already toggles, so the bracket end is printed"
            set rest = 5
            set phase = 3
          else
            set hi = $lo
            set hi_tested = 1
            set lo = 5
            set lo_tested = 0
          end
        end
      end
      if $phase = 2
        if $ok = 1
          set hi = $amv
          set hi_tested = 1
        else
          set lo = $amv
          set lo_tested = 1
        end
      end
      if $phase < 3
        set phase = 2
        let x = $hi - $lo
        if x <= 1
          if $hi_tested = 0
            set phase = 0
          else
            if $lo_tested = 0
              set phase = 1
            else
              set rest = $hi
              set phase = 3
            end
          end
        else
          * Faults and the slow crossings put thresholds above the bracket, so its top is run early, once the
          * bisection has climbed to within a quarter of the bracket's width of it
          let x = 4 * x
          if $hi_tested = 0
            if x <= $width
              set phase = 0
            end
          end
        end
      end

      * The release run's first 52 cycles are a run from rest at 60 mV. Where a run from rest at 60 mV stayed
      * quiet, that part is the same run; where only a larger amplitude was run, it counts as quiet as the
      * bisection counts every amplitude below a quiet one. The release run would print the bracket end, so it is
      * not made
      if $phase = 3
        if $quiet > 0
          echo "threshold: $state state, $quiet mV from rest stays quiet, so there is no release and the bracket end is printed without a release run"
          set release = 150
          set phase = 4
        end
      end
    end
  end

  echo "vth_mv = $rest"
  echo "vth_mv = $release"
  echo "vth_rest_{$state}_mv = $rest"
  echo "vth_release_{$state}_mv = $release"
  echo "vi_{$state}_mv = $vi_rest"
  echo "vm_{$state}_mv = $vm_rest"
  echo "vx_{$state}_mv = $vx_rest"
  echo "nw_{$state}_mv = $nw_rest"
  echo "va_{$state}_mv = $va_rest"
  echo "vout_{$state}_mv = $vout_rest"
  echo "idd_{$state}_ua = $idd_rest"
  echo "threshold: $state state, $runs runs"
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
