Bias generator waking from power-down
.include studies/cells/bias.spice
.include studies/cells/cascode_bias.spice

* Hold the supply at vdd, and PD high until it falls at 1 us
vsup vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

* Place the bias cell
xbias vdd 0 pd vdds vbn vbp vfold vcn vcp ccii_bias
xcascode vdds 0 vbn vbp vcn vcp ccii_cascode_bias

* Copy the switched rail for the loads, so that the supply current is the cells' own
ecopy vcopy 0 vdds 0 1
emid mid 0 vdds 0 0.5

* Read one bias unit on each line
xunit_n drain_n vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
vunit_n mid drain_n 0
xunit_p drain_p vbp vcopy vcopy sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
vunit_p drain_p 0 0
xunit_f drain_f vfold vcopy vcopy sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1
vunit_f drain_f 0 0

* Load each line with the gates of the rest of the block (sizing table counts less one unit)
xload_p mid vbp vcopy vcopy sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=18 mult=18
xload_n mid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6 mult=6
xload_f mid vfold vcopy vcopy sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=10 mult=10

* Load the cascode lines with their cascodes, sources a little inside the rails
vcas_n source_n 0 0.1
xload_cn mid vcn source_n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=16 mult=16
ecas_p top_p 0 vdds 0 1
vcas_p top_p source_p 0.1
xload_cp mid vcp source_p vcopy sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=32 mult=32

* Integrate with Gear's method, since the trapezoidal rule rings on the ideal load copies
.options method=gear

* Run 30 us past the PD edge in steps of 10 ns
.tran 10n 31u 0 10n

.control
run

* Read the supply current in power-down, settled since the run starts from the operating point
let n = length(time)
let last = n - 1
let supply = -i(vsup)
let i_pd_na = 1e9*supply[0]

* Read the final currents
let unit_n = i(vunit_n)
let unit_p = i(vunit_p)
let unit_f = i(vunit_f)
let final_n = unit_n[last]
let final_p = unit_p[last]
let final_f = unit_f[last]
let i_unit_na = 1e9*final_n

* Find the last time that any unit is more than 5 % from its final current
let off_n = abs(unit_n/final_n - 1) gt 0.05
let off_p = abs(unit_p/final_p - 1) gt 0.05
let off_f = abs(unit_f/final_f - 1) gt 0.05
let settle = vecmax(time*((off_n + off_p + off_f) gt 0))
let t_bias_wake_us = 1e6*(settle - 1e-6)
if t_bias_wake_us < 0
  let t_bias_wake_us = 0
end

* Print the window's end when a line never came up, since its final current then says nothing
if (final_n < 2e-9) | (final_p < 2e-9) | (final_f < 2e-9)
  let t_bias_wake_us = 30
end

echo "i_pd_na = $&i_pd_na"
echo "t_bias_wake_us = $&t_bias_wake_us"
echo "i_unit_na = $&i_unit_na"
.endc
.end
