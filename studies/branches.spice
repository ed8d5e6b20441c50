* Output stage branches: copy from X to Z, idle currents and class-AB peaks with Z held at {vz}

* An ideal servo drives G so that X holds 0.5 V while a current source forces Ix into X from -100 to
* 100 nA. Z is held at {vz} by a source that reads Iz. Ix and Iz are both counted into the block.
* A second copy of the stage, with X held at 0.5 V and G driven 0.25 V above or below the first
* copy's G at Ix = 0, gives the peaks.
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

* Force Ix into X and hold Z at vz
ix 0 xin dc 0
vix xin x 0
vz z 0 {vz}
xstage vdd vdds 0 pd g x z vbp vcn vcp ccii_output

* Tie the force node to the target through 100 MOhm to help Newton
* It carries Vx - 0.5 V over 100 MOhm, under 1 pA, and Ix is read at the block's pin.
rhelp xin target 100meg

* Drive G of the peak copy from the servo's G plus a step, zero during the sweep
vgdrive gpeak g 0
vxpeak xpeak 0 0.5
vzpeak zpeak 0 {vz}
xpeak vdd vdds 0 pd gpeak xpeak zpeak vbp vcn vcp ccii_output

* Keep the swept vectors
.save v(g) v(x) i(vix) i(vz) i(vxpeak)
.save @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xstage.xm13.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set noaskquit

* Sweep Ix in 5 nA steps
dc ix -100n 100n 5n
let ix = i(vix)
let iz = -i(vz)
let i10 = abs(@m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[id])
let i13 = abs(@m.xstage.xm13.msky130_fd_pr__pfet_01v8_lvt[id])
let vg = v(g)

* Give failing figures if the sweep stopped short of its 41 points
if length(ix) < 41
  let copy_error_pct = 100
  let idle_x_na = 0
  let idle_z_na = 0
  let vg_idle_v = 0
  let gm_gx_us = 0
else
  * Find the worst copy error for abs(Ix) of 10 nA or more
  let copy = abs(iz / ix - 1) * 100
  let counted = abs(ix) ge 9.99e-9
  let copy_error_pct = vecmax(copy * counted)

  * Read the idle point at Ix = 0
  let idle = 20
  let idle_x_na = i10[idle] * 1e9
  let idle_z_na = i13[idle] * 1e9
  let vg_idle_v = vg[idle]

  * Take the G-to-X transconductance over Ix of +-5 nA
  let gm = (ix[idle + 1] - ix[idle - 1]) / (vg[idle + 1] - vg[idle - 1])
  let gm_gx_us = abs(gm) * 1e6
end

echo "copy_error_pct = $&copy_error_pct"
echo "idle_x_na = $&idle_x_na"
echo "idle_z_na = $&idle_z_na"
echo "vg_idle_v = $&vg_idle_v"
echo "gm_gx_us = $&gm_gx_us"

* Drive G 0.25 V above the idle point for the push peak
alter vgdrive dc = 0.25
op
let push_peak_na = i(vxpeak) * 1e9
echo "push_peak_na = $&push_peak_na"

* Drive G 0.25 V below the idle point for the pull peak
alter vgdrive dc = -0.25
op
let pull_peak_na = -i(vxpeak) * 1e9
echo "pull_peak_na = $&pull_peak_na"
.endc
.end
