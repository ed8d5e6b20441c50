* Divider that prints its figure and writes no output file

vtop top 0 1
rtop top out 1k
rbottom out 0 3k

.control
op
let out_v = v(out)
print out_v
.endc
.end
