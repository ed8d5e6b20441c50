* CCII+ loop gain with every loop opened at G, the gates of M11 and M15

* The break holds the DC loop closed through a large inductor and drives the gates of M11 and M15
* through a large capacitor, so every loop through the output stage opens at once for AC. A second
* output stage on the G side, at the same bias, gives G the load of those gates.

.include studies/cells/ccii.spice

* Supply, power-down and the input
vsupply vdd 0 {vdd}
vpd pd 0 0
vy y 0 0.5
cx x 0 1p
vz z 0 0.5

* The block, with G broken before the output stage
xcore y x z pd vdd 0 g gates vdds vbp vcn vcp ccii_open

* Break G for AC
lbreak g gates 1e6
cinject gates inject 1u
vinject inject 0 dc 0 ac 1

* Load G as the output stage does, with X and Z of the copy held at the block's levels
xload vdd vdds 0 pd g xload zload vbp vcn vcp ccii_output
exload xload 0 x 0 1
vzload zload 0 0.5
cxload xload 0 1p

.control
ac dec 40 1k 100meg

* Loop gain from 1 kHz, where the break's inductor is still open and its capacitor a short
let loop = -v(g) / v(gates)
let magnitude = db(loop)
let phase = cph(loop) * 180 / pi
let dc_gain = magnitude[0]
echo "loop_gain_db = $&dc_gain"

* Crossover and phase margin
meas ac crossover when magnitude = 0 fall = 1
meas ac phase_cross find phase at = crossover
let fu = crossover / 1e3
let margin = 180 + phase_cross

* Wrap the margin into -180 to 180 degrees, since the phase starts near a whole turn
while margin > 180
  let margin = margin - 360
end
while margin <= -180
  let margin = margin + 360
end
echo "fu_khz = $&fu"
echo "phase_margin_deg = $&margin"
.endc
.end
