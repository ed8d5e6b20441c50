* Resistor divider of the study runner's tests

* Divide the supply by the case's top resistor and the included 3 kOhm
vsupply top 0 {vdd}
rtop top out {rtop}
.include tests/cases/study/divider_bottom.spice

.control
op

* Print the output voltage and the supply current
let out_v = v(out)
let supply_ua = -i(vsupply) * 1e6
echo "out_v = $&out_v"
echo "supply_ua = $&supply_ua"
.endc
.end
