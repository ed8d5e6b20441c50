* CCII+ response of X to a 10 mV step on Y

.include studies/cells/ccii.spice

* Supply, power-down and the step on Y at 2 us
vsupply vdd 0 {vdd}
vpd pd 0 0
vy y 0 pwl(0 0.5 2u 0.5 2.01u 0.51)
cx x 0 1p
vz z 0 0.5

xdut y x z pd vdd 0 ccii

.control
tran 5n 22u

* Overshoot over the step
let final = v(x)[length(v(x)) - 1]
let after = v(x) * (time gt 2.01u)
let peak = vecmax(after)
let overshoot = (peak - final) / 0.01 * 100
echo "overshoot_pct = $&overshoot"

* Settling into 2 percent of the step, printed as the window's end if it never settles
let outside = abs(v(x) - final) gt 0.2m
let settle = (vecmax(outside * time) - 2u) * 1e6
echo "settle_us = $&settle"
.endc
.end
