* Output stage branches across X's range: idle current and copy offset with Ix = 0 and Z at 0.5 V

* An ideal servo drives G so that X follows a target swept from 0.2 to 0.8 V with no current forced
* into X. Z is held at 0.5 V by a source that reads Iz. The branch idle current is M10's drain
* current, and the copy offset is Iz - Ix with Ix = 0.
.include studies/cells/output.spice
.include studies/cells/cascode_bias.spice

* Set the supply, tie the bias rail to it and hold PD low
vsupply vdd 0 {vdd}
vrail vdds vdd 0
vpd pd 0 0

* Make the bias lines from ideal 25 nA into one kit unit each
inbias vdds vbn 25n
xnbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
ipbias vbp 0 25n
xpbias vbp vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Make the cascode gate lines
xcascode vdds 0 vbn vbp vcn vcp ccii_cascode_bias

* Close the servo from X's error into G
* The gain is 1e4 near balance, and the tanh keeps G between 0.1 and 0.7 V so that Newton converges.
vtarget target 0 0.5
bservo servo 0 v = 0.4 + 0.3 * tanh(1e4 * (v(target) - v(x)) / 0.3)
vservo servo g 0

* Read Ix at the block's pin and hold Z at 0.5 V
vix xin x 0
vz z 0 0.5
xstage vdd vdds 0 pd g x z vbp vcn vcp ccii_output

* Tie X's outer node to the target through 100 MOhm to help Newton
* It carries Vx - Vtarget over 100 MOhm, under 1 pA, and Ix is read at the block's pin.
rhelp xin target 100meg

* Keep the swept vectors
.save v(g) v(x) i(vix) i(vz)
.save @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set noaskquit

* Sweep X's target in 10 mV steps
dc vtarget 0.2 0.8 0.01
let ix = i(vix)
let iz = -i(vz)
let i10 = abs(@m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[id])

* Find the extremes of the idle current and the copy offset
let idle_x_min_na = vecmin(i10) * 1e9
let idle_x_max_na = vecmax(i10) * 1e9
let copy_offset_na_max = vecmax(abs(iz - ix)) * 1e9

* Give failing figures if the sweep stopped short of its 61 points
if length(ix) < 61
  let idle_x_min_na = 0
  let idle_x_max_na = 1000
  let copy_offset_na_max = 1000
end

echo "idle_x_min_na = $&idle_x_min_na"
echo "idle_x_max_na = $&idle_x_max_na"
echo "copy_offset_na_max = $&copy_offset_na_max"
.endc
.end
