Bias generator and start-up on a supply ramp with PD tied low
.include studies/cells/bias.spice
.include studies/cells/cascode_bias.spice

* Ramp the supply from 0 to vdd in tramp and hold PD low
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0

* Keep the ramp's end as a vector for the control block
vtend tend 0 {tramp}

* Place the bias cell
xbias vdd 0 pd vdds vbn vbp vfold vcn vcp ccii_bias
.save all
.save @m.xbias.xms13.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xms6.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbias.xms7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xms3.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xms9.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms8.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xbias.xms16.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xms17.msky130_fd_pr__nfet_01v8_lvt[id]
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

* Run 20 us past the ramp's end in at least 2000 steps
.tran {(tramp+20u)/2000} {tramp+20u} 0 {(tramp+20u)/2000}

.control
run

* Read the final currents
let n = length(time)
let last = n - 1
let unit_n = i(vunit_n)
let unit_p = i(vunit_p)
let unit_f = i(vunit_f)
let supply = -i(vsup)
let final_n = unit_n[last]
let final_p = unit_p[last]
let final_f = unit_f[last]
let i_unit_na = 1e9*final_n
let i_unit_p_na = 1e9*final_p
let i_fold_na = 1e9*final_f
let i_bias_ua = 1e6*supply[last]

* Sum the start-up devices' currents at the end
let i_startup_na = 1e9*(abs(@m.xbias.xms13.msky130_fd_pr__nfet_01v8_lvt[id][last]) + abs(@m.xbias.xms6.msky130_fd_pr__nfet_01v8_lvt[id][last]) + abs(@m.xbias.xms7.msky130_fd_pr__nfet_01v8_lvt[id][last]) + abs(@m.xbias.xms3.msky130_fd_pr__pfet_01v8_lvt[id][last]) + abs(@m.xbias.xms9.msky130_fd_pr__pfet_01v8_lvt[id][last]) + abs(@m.xbias.xms8.msky130_fd_pr__pfet_01v8_lvt[id][last]) + abs(@m.xbias.xms16.msky130_fd_pr__nfet_01v8_lvt[id][last]) + abs(@m.xbias.xms17.msky130_fd_pr__nfet_01v8_lvt[id][last]))

* Find the last time that any unit is more than 5 % from its final current
let off_n = abs(unit_n/final_n - 1) gt 0.05
let off_p = abs(unit_p/final_p - 1) gt 0.05
let off_f = abs(unit_f/final_f - 1) gt 0.05
let settle = vecmax(time*((off_n + off_p + off_f) gt 0))
let t_lines_us = 1e6*(settle - v(tend)[0])
if t_lines_us < 0
  let t_lines_us = 0
end

* Print the window's end when a line never came up, since its final current then says nothing
if (final_n < 2e-9) | (final_p < 2e-9) | (final_f < 2e-9)
  let t_lines_us = 20
end

echo "i_unit_na = $&i_unit_na"
echo "i_unit_p_na = $&i_unit_p_na"
echo "i_fold_na = $&i_fold_na"
echo "i_bias_ua = $&i_bias_ua"
echo "i_startup_na = $&i_startup_na"
echo "t_lines_us = $&t_lines_us"
.endc
.end
