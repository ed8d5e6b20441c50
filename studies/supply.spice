* CCII+ supply current with PD low and with PD high

.include studies/cells/ccii.spice

* Supply, power-down and the input
vsupply vdd 0 {vdd}
vpd pd 0 0
vy y 0 0.5

* Leave X open with its load
cx x 0 1p

* Hold Z at its level and read its current
vz z 0 0.5

xdut y x z pd vdd 0 ccii

.control

* Measure the supply current
op
let iq = -i(vsupply) * 1e6
let supply = v(vdd)
echo "iq_ua = $&iq"

* Measure the power-down current
alter vpd dc = $&supply
op
let ipd = -i(vsupply) * 1e9
echo "ipd_na = $&ipd"

.endc
.end
