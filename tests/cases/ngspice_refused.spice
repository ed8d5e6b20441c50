* Divider with a dot command that ngspice does not know

vtop top 0 1
rtop top out 1k
rbottom out 0 3k
.bogus 1

.control
op
let out_v = v(out)
print out_v
.endc
.end
