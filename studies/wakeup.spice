* CCII+ wake-up from power-down with X held at {vstart} until PD falls at 1 us

.include studies/cells/ccii.spice

* Supply, Y and PD, which falls at 1 us
vsupply vdd 0 {vdd}
vy y 0 0.5
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vz z 0 0.5

* Hold X at its start value until PD falls
cx x 0 1p
vstart start 0 {vstart}
shold x start pd 0 hold
.model hold sw vt=0.5 vh=0.01 ron=100 roff=1e13

xdut y x z pd vdd 0 ccii

.control
tran 10n 50u

* Start value of X at the PD edge
meas tran vx_start find v(x) at = 1u
echo "vx_start_v = $&vx_start"

* Level of G at the PD edge, which power-down leaves floating on CC
meas tran vg_start find v(xdut.g) at = 1u
echo "vg_start_v = $&vg_start"

* Wake-up: the last time Vx is outside 1 % of Vy, or the window's end
let outside = abs(v(x) - v(y)) gt 5m
let wake = (vecmax(outside * time) - 1u) * 1e6
echo "t_wake_us = $&wake"

* Each line and G: the last time it is more than 10 mV from its final value
let last = length(time) - 1

* Settle vbn
let away = abs(v(xdut.xcore.vbn) - v(xdut.xcore.vbn)[last]) gt 10m
let t_vbn = (vecmax(away * time) - 1u) * 1e6
if t_vbn < 0
  let t_vbn = 0
end
echo "t_vbn_us = $&t_vbn"

* Settle vbp
let away = abs(v(xdut.vbp) - v(xdut.vbp)[last]) gt 10m
let t_vbp = (vecmax(away * time) - 1u) * 1e6
if t_vbp < 0
  let t_vbp = 0
end
echo "t_vbp_us = $&t_vbp"

* Settle vfold
let away = abs(v(xdut.xcore.vfold) - v(xdut.xcore.vfold)[last]) gt 10m
let t_vfold = (vecmax(away * time) - 1u) * 1e6
if t_vfold < 0
  let t_vfold = 0
end
echo "t_vfold_us = $&t_vfold"

* Settle vcn
let away = abs(v(xdut.vcn) - v(xdut.vcn)[last]) gt 10m
let t_vcn = (vecmax(away * time) - 1u) * 1e6
if t_vcn < 0
  let t_vcn = 0
end
echo "t_vcn_us = $&t_vcn"

* Settle vcp
let away = abs(v(xdut.vcp) - v(xdut.vcp)[last]) gt 10m
let t_vcp = (vecmax(away * time) - 1u) * 1e6
if t_vcp < 0
  let t_vcp = 0
end
echo "t_vcp_us = $&t_vcp"

* Settle g
let away = abs(v(xdut.g) - v(xdut.g)[last]) gt 10m
let t_g = (vecmax(away * time) - 1u) * 1e6
if t_g < 0
  let t_g = 0
end
echo "t_g_us = $&t_g"

* First entry of X into 50 mV of Vy, the end of the slew
let near = abs(v(x) - v(y)) lt 50m
let after = near * (time gt 1.01u)
let slew = 50u
let index = 0
while index < length(time)
  if after[index] > 0
    let slew = time[index]
    break
  end
  let index = index + 1
end
let t_slew = (slew - 1u) * 1e6
echo "t_slew_us = $&t_slew"
.endc
.end
