* Drain charge: capacitance at drain 1 of pair_nlvt_w2_l1_u2 from a slow 100 mV ramp

* Ramp drain 1 by a step around half the supply while drain 2 stays there. Gates, source and bulk
* sit at ground so that every device is off, as in the pair_caps bench.
.param vmid = {vdd / 2}
.param step = 0.1
xdut d1 0 d2 0 0 0 pair_nlvt_w2_l1_u2
vd1 d1 0 pwl(0 {vmid - step / 2} 10n {vmid - step / 2} 110n {vmid + step / 2} 120n {vmid + step / 2})
vd2 d2 0 dc {vmid}

.control
set noaskquit
tran 100p 120n

* Read the step and the leakage on either side of the ramp
meas tran v_start find v(d1) at=5n
meas tran v_end find v(d1) at=115n
meas tran i_start find i(vd1) at=5n
meas tran i_end find i(vd1) at=115n

* Integrate the drain current across the ramp
meas tran charge integ i(vd1) from=5n to=115n

* Remove the off-state leakage over the 110 ns window and divide by the step
let leak = (i_start + i_end) / 2 * 110e-9
let c_ff = -(charge - leak) / (v_end - v_start) * 1e15
print c_ff
.endc
.end
