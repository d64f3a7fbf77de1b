bsamp rest point at tt with VI held near VM, for the n-well divider's ratio
VDD vdd 0 {vdd}
VDDH vddh 0 1.2
VSTBY stby 0 0
VSTBYN stby_n 0 1.2
VSELV0 selv0 0 {vdd}
VSELV1 selv1 0 0
VIN vin 0 {vdd/2}
xdut vdd vddh 0 vin vout stby stby_n selv0 selv1 bsamp
.control
op
let x = 1000 * v(xdut.vx)
echo "vx_mv = $&x"
let x = 1000 * v(xdut.nw)
echo "nw_mv = $&x"
.endc
