* Divider whose top resistor has no value, a line that ngspice skips with a warning and exit 0

vtop top 0 1
rtop top out
rbottom out 0 3k

.control
op
let out_v = v(out)
print out_v
.endc
.end
