* Lead-zero resistor at the operating point of G
.include studies/cells/zero.spice

* Supply the block rail and the switched rail of each instance through ammeters
vsupply vdd 0 {vdd}
vcell vdd vdds 0
vlarge vdd vdds_large 0

* Generate the nfet bias line from ideal 25 nA into one unit
ibn vdd vbn 25n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Generate the pfet bias line from ideal 25 nA out of one unit
ibp vbp 0 25n
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Hold the return line at the level of vbn and read the current of CC there
eret retline 0 vbn 0 1
vret retline ret 0

* Drive G at its operating point with the AC stimulus
vg g 0 dc {vg} ac 1
xzero vdds 0 g ret vbn vbp ccii_zero

* Hold the top plate of a resistor alone at its operating point for the large-signal test
vglarge glarge 0 {vg}
vclarge clarge 0 {vg}
xlarge vdds_large 0 glarge clarge vbn vbp ccii_zero_resistor

* Wake a third cell from power-down at 1 us: its rail, its bias lines and G come up at once
vwake vdds_wake 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vgwake gwake 0 pulse(0 {vg} 1u 10n 10n 1 2)
evbpwake vbp_wake vdds_wake vbp vdd 1
bvbnwake vbn_wake 0 v = v(vbn) * v(vdds_wake) / {vdd}
xwake vdds_wake 0 gwake retline vbn_wake vbp_wake ccii_zero

.control

* Read the cell current and the current that the cell drives into G
op
let i_cell = 1e9 * i(vcell)
let i_g = 1e9 * i(vg)
echo "i_cell_na = $&i_cell"
echo "i_g_na = $&i_g"

* Read the least voltage across the pfet feeds of the replicas
let across_first = v(vdds) - v(xzero.xr.r1)
let across_second = v(vdds) - v(xzero.xr.r2)
let headroom_mv = 1000 * across_first
if across_second < across_first
  let headroom_mv = 1000 * across_second
end
echo "headroom_mv = $&headroom_mv"

* Keep the gate drive of each half for the wake-up test
let drive_first = v(xzero.xr.r1) - v(g)
let drive_second = v(xzero.xr.r2) - v(xzero.xr.mid)
set drive_first_v = $&drive_first
set drive_second_v = $&drive_second

* Hold the large-signal copy's plate where the cell's plate sits, and set its sweep of G
let plate = v(xzero.c)
alter vclarge dc = plate
let low = v(g) - 0.05
let high = v(g) + 0.0501
set sweep_low = $&low
set sweep_high = $&high

* Read R from the transfer impedance of G to the current of CC at 10 kHz, and CC from its own current
ac lin 1 10k 10k
let i_cc = -i(vret)
let z = v(g) / i_cc
let r = real(z)
let capacitance = imag(i_cc / (v(xzero.c) - v(ret))) / (2 * pi * frequency)
let r_mohm = r / 1e6
let cc_pf = capacitance / 1e-12
let f_zero_khz = 1 / (2 * pi * r * capacitance) / 1e3
echo "r_mohm = $&r_mohm"
echo "cc_pf = $&cc_pf"
echo "f_zero_khz = $&f_zero_khz"

* Read the conductance that the cell adds at G beside the path through CC
let g_shunt_ns = 1e9 * real(-i(vg) - i_cc)
echo "g_shunt_ns = $&g_shunt_ns"

* Move G 50 mV each way with the plate held, and compare each chord with the slope at the centre
dc vglarge $sweep_low $sweep_high 0.005
let i_r = i(vclarge)
let slope = 0.01 / (i_r[11] - i_r[9])
let chord_up = 0.05 / (i_r[20] - i_r[10])
let chord_down = 0.05 / (i_r[10] - i_r[0])
let up_pct = 100 * abs(chord_up / slope - 1)
let down_pct = 100 * abs(chord_down / slope - 1)
let r_lin_pct = up_pct
if down_pct > up_pct
  let r_lin_pct = down_pct
end
echo "r_lin_pct = $&r_lin_pct"

* Time from the wake edge until both gate drives stay within 10 mV of their operating points
tran 20n 31u 0 50n
let error_first = abs(v(xwake.xr.r1) - v(gwake) - $drive_first_v)
let error_second = abs(v(xwake.xr.r2) - v(xwake.xr.mid) - $drive_second_v)
let away = (error_first gt 0.01) or (error_second gt 0.01)
let t_ready_us = (vecmax(time * away) - 1e-6) * 1e6
echo "t_ready_us = $&t_ready_us"
.endc
.end
