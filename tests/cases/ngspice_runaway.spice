* Divider whose control block prints one line a hundred thousand times

vtop top 0 1
rtop top out 1k
rbottom out 0 3k

.control
op
repeat 100000
  echo printed again
end
.endc
.end
