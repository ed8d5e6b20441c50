* CCII+ offset, gain error, Rx and copy error with Z held at {vz}

.include studies/cells/ccii.spice

* Supply, power-down and the input
vsupply vdd 0 {vdd}
vpd pd 0 0
vy y 0 0.5

* Force the current into X and read it
ix 0 xforce 0
vix xforce x 0
cx x 0 1p

* Hold Z at its level and read its current
vz z 0 {vz}

xdut y x z pd vdd 0 ccii

.control

* Measure the offset
op
let vos = (v(x) - v(y)) * 1e3
echo "vos_mv = $&vos"

* Sweep Y for the incremental gain error from 0.2 to 0.8 V
dc vy 0 1 0.005
let slope = deriv(v(x))
let inside = slope[40,160]
let gain_error = vecmax(abs(inside - 1)) * 100
echo "gain_error_pct = $&gain_error"

* Measure Rx as the slope over +-10 nA
dc ix -10n 10n 10n
let vx = v(x)
let rx = (vx[2] - vx[0]) / 20n / 1e3
echo "rx_kohm = $&rx"

* Sweep Ix for the copy error, leaving out the points under 10 nA
dc ix -100n 100n 5n
let into_x = i(vix)
let small = abs(into_x) lt 9.9n
let ratio = -i(vz) / (into_x + small)
let copy_error = vecmax(abs(ratio - 1) * (1 - small)) * 100
echo "copy_error_pct = $&copy_error"
.endc
.end
