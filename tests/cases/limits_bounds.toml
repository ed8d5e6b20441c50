# Specification rows for the bar of read_limits. The offset rows have unequal bounds, the greater last
# in one row and first in the other, so the bar is 15 mV either way.

[[spec]]
name = "quiescent_current"
max = 2.0

[[spec]]
name = "gain_error"
max = 1.0

[[spec]]
name = "offset"
max = 10.0
min = -15.0

[[spec]]
name = "offset_corners"
max = 15.0
min = -10.0

[[spec]]
name = "current_copy_error"
max = 2.0

[[spec]]
name = "rx"
max = 50.0

[[spec]]
name = "wakeup_time"
max = 10.0

[[spec]]
name = "current_copy_error_mc"
max = 2.0
