* CCII+ offset at Vy = 0.5 V, one mismatch sample per run

.include studies/cells/ccii.spice

vsupply vdd 0 {vdd}
vpd pd 0 0
vy y 0 0.5
cx x 0 1p
vz z 0 0.5

xdut y x z pd vdd 0 ccii

.control
op
let vos = (v(x) - v(y)) * 1e3
echo "vos_mv = $&vos"
.endc
.end
