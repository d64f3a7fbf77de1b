bsamp_vgen Va, VM and power at the default code, and Va at each code
* VX and NW come from sources at the levels that bsamp_core gives them, VX at VDD and NW at 0.6 VX.

.param sel0={vdd}
.param sel1=0

VDD vdd 0 {vdd}
VX vx 0 {vdd}
VNW nw 0 {0.6*vdd}
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {sel0}
VSELV1 selv1 0 {sel1}

xdut vdd 0 vx nw stby stby_n selv0 selv1 vh vm vl bsamp_vgen

.control
op
let x = 500 * (v(vh) - v(vl))
echo "va_mv = $&x"
let x = 1000 * v(vm)
echo "vm_mv = $&x"
let x = -1e6 * (v(vdd) * i(vdd) + v(vx) * i(vx))
echo "pgen_uw = $&x"
let x = -1e6 * i(vx)
echo "irep_ua = $&x"

* CODES 0 TO 3
foreach code 0 1 2 3
  if $code = 0
    alterparam sel0=0
    alterparam sel1=0
  end
  if $code = 1
    alterparam sel0=$&v(vdd)
    alterparam sel1=0
  end
  if $code = 2
    alterparam sel0=0
    alterparam sel1=$&v(vdd)
  end
  if $code = 3
    alterparam sel0=$&v(vdd)
    alterparam sel1=$&v(vdd)
  end
  reset
  op
  let x = 500 * (v(vh) - v(vl))
  echo "va_code{$code}_mv = $&x"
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
