* Divider and RC: a 1 V divider of 1 kOhm over 3 kOhm, and a 1 V step into 10 kOhm and 1 nF

* Divide 1 V by 1 kOhm over 3 kOhm
vtop top 0 1
rtop top out 1k
rbottom out 0 3k

* Charge 1 nF through 10 kOhm from a step whose 1 ns edge starts at zero
vstep in 0 pwl(0 0 1n 1)
rcharge in cap 10k
ccharge cap 0 1n

.control
op
let out_v = v(out)
print out_v

* Time the charge to 1 - 1/e of the step, less half the edge
tran 10n 50u
meas tran crossing when v(cap)=0.6321205588 rise=1
let tau_us = (crossing - 0.5n) * 1e6
print tau_us
wrdata divider_rc.txt v(cap)
.endc
.end
