* Divider that prints its figure and quits with exit 3 and no error line

vtop top 0 1
rtop top out 1k
rbottom out 0 3k

.control
op
let out_v = v(out)
print out_v
quit 3
.endc
.end
