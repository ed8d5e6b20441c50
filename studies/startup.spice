* CCII+ start-up on a VDD ramp from 0 V in {tramp} with PD tied low

.include studies/cells/ccii.spice

* Supply ramp, PD low and Y at 0.5 V
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0
vy y 0 0.5
cx x 0 1p
vz z 0 0.5

* Carry the ramp time into the control block
vramp ramp_time 0 {tramp}

xdut y x z pd vdd 0 ccii

.control
op
let ramp_end = v(ramp_time)
let step = ramp_end / 2000
let window = ramp_end + 49u
set step = "$&step"
set window = "$&window"

* Vectors belong to their plot, so the tran plot reads the ramp's end again
tran $step $window
let ramp_end = v(ramp_time)[0]

* Last time Vx is more than 5 mV from Vy, after the ramp's end
let outside = abs(v(x) - v(y)) gt 5m
let exit = vecmax(outside * time)
let settle = (exit - ramp_end) * 1e6
if settle < 0
  let settle = 0
end
echo "t_settle_us = $&settle"
.endc
.end
