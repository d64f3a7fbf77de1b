bsamp rest of each state with no carrier, from VM plus or minus Va, for the rest shares of the detect bench
.param vi0=0.5
VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VIN vin 0 {vdd/2}
xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f
.ic v(xdut.xcore.vi)={vi0}
.control
op
let x = v(xdut.vm) + (v(xdut.vh) - v(xdut.vl)) / 2
set start_high = "$&x"
let x = v(xdut.vm) - (v(xdut.vh) - v(xdut.vl)) / 2
set start_low = "$&x"
foreach state high low
  strcmp is_high $state "high"
  if $is_high = 0
    alterparam vi0=$start_high
  else
    alterparam vi0=$start_low
  end
  reset
  tran 1n 600n 0 1n
  meas tran vi_end find v(xdut.xcore.vi) at=600n
  meas tran vm_end find v(xdut.vm) at=600n
  meas tran vh_end find v(xdut.vh) at=600n
  meas tran vl_end find v(xdut.vl) at=600n
  let x = 2 * (vi_end - vm_end) / (vh_end - vl_end)
  echo "share_{$state} = $&x"

  * Time constant of the last approach to the rest, from VI's distance to it at 50 and 100 ns
  meas tran vi_50 find v(xdut.xcore.vi) at=50n
  meas tran vi_100 find v(xdut.xcore.vi) at=100n
  let x = 50 / ln((vi_50 - vi_end) / (vi_100 - vi_end))
  echo "settling_{$state}_ns = $&x"
end
.endc
