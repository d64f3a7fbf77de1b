bsamp switching point of MA1 from a DC sweep of VI, forced by VFORCE in a copy of the netlist
* The netlist copy holds VFORCE from VI to ground. The switching point is the VI at which V(N1) = VI, and VX
* and NW are read there for MA1's operating point.

VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VIN vin 0 {vdd/2}

xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
CLOAD vout 0 20f

.control
dc v.xdut.vforce 0.3 0.7 0.5m
let gap = v(xdut.xcore.n1) - v(xdut.xcore.vi)
meas dc vsw_v when gap=0
meas dc vx_sw_v find v(xdut.vx) when gap=0
meas dc nw_sw_v find v(xdut.nw) when gap=0
meas dc vm_sw_v find v(xdut.vm) when gap=0
let x = vsw_v
echo "vsw1_v = $&x"
let x = vx_sw_v
echo "vx_sw1_v = $&x"
let x = nw_sw_v
echo "nw_sw1_v = $&x"
let x = vm_sw_v
echo "vm_sw1_v = $&x"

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
