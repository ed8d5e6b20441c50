* Output stage at idle: capacitance at G and the poles of the mirrors and cascodes

* An ideal servo drives G so that X holds 0.5 V with no current forced into X, and Z is held at
* 0.5 V. Each pole is the small-signal conductance into a node over the capacitance that the
* kit model gives at that node at the operating point (layout parasitics excluded).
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

* Hold Z at 0.5 V and tie X to the target through 100 MOhm to help Newton
vz z 0 0.5
xstage vdd vdds 0 pd g x z vbp vcn vcp ccii_output
rhelp x target 100meg

.control
set noaskquit
op

* Name the devices
set m9 = @m.xstage.xm9.msky130_fd_pr__pfet_01v8_lvt
set m10 = @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt
set m13 = @m.xstage.xm13.msky130_fd_pr__pfet_01v8_lvt
set m11 = @m.xstage.xm11.msky130_fd_pr__nfet_01v8_lvt
set m15 = @m.xstage.xm15.msky130_fd_pr__nfet_01v8_lvt
set m15d = @m.xstage.xm15d.msky130_fd_pr__nfet_01v8_lvt
set m12 = @m.xstage.xm12.msky130_fd_pr__nfet_01v8_lvt
set m14 = @m.xstage.xm14.msky130_fd_pr__nfet_01v8_lvt
set mk3 = @m.xstage.xmk3.msky130_fd_pr__pfet_01v8_lvt
set mk5 = @m.xstage.xmk5.msky130_fd_pr__nfet_01v8_lvt
set mk11 = @m.xstage.xmk11.msky130_fd_pr__nfet_01v8_lvt
let twopi = 2 * 3.14159265

* Add the gate capacitance of M11 and M15 at G
let cg_g_ff = (@m.xstage.xm11.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xstage.xm15.msky130_fd_pr__nfet_01v8_lvt[cgg]) * 1e15

* Take the push mirror's pole, M9's gm over the gates of M9, M10 and M13
let c_push = @m.xstage.xm9.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xstage.xm13.msky130_fd_pr__pfet_01v8_lvt[cgg]
let f_push_mirror_mhz = @m.xstage.xm9.msky130_fd_pr__pfet_01v8_lvt[gm] / (twopi * c_push) * 1e-6

* Take the pull mirror's pole, M15D's gm over the gates of M15D, M12 and M14
let c_pull = @m.xstage.xm15d.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xstage.xm12.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xstage.xm14.msky130_fd_pr__nfet_01v8_lvt[cgg]
let f_pull_mirror_mhz = @m.xstage.xm15d.msky130_fd_pr__nfet_01v8_lvt[gm] / (twopi * c_pull) * 1e-6

* Take the pfet cascode's pole at M10's drain
let c_cascode_p = @m.xstage.xmk3.msky130_fd_pr__pfet_01v8_lvt[css] + @m.xstage.xmk3.msky130_fd_pr__pfet_01v8_lvt[capbs] + @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xstage.xm10.msky130_fd_pr__pfet_01v8_lvt[capbd]
let f_cascode_p_mhz = (@m.xstage.xmk3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xstage.xmk3.msky130_fd_pr__pfet_01v8_lvt[gmbs]) / (twopi * c_cascode_p) * 1e-6

* Take the nfet cascode's pole at M12's drain
let c_cascode_n = @m.xstage.xmk5.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xstage.xmk5.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xstage.xm12.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xstage.xm12.msky130_fd_pr__nfet_01v8_lvt[capbd]
let f_cascode_n_mhz = (@m.xstage.xmk5.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xstage.xmk5.msky130_fd_pr__nfet_01v8_lvt[gmbs]) / (twopi * c_cascode_n) * 1e-6

* Take the pull diode cascode's pole at M15D's drain
let c_cascode_d = @m.xstage.xmk11.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xstage.xmk11.msky130_fd_pr__nfet_01v8_lvt[capbs] + @m.xstage.xm15d.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xstage.xm15d.msky130_fd_pr__nfet_01v8_lvt[capbd]
let f_cascode_d_mhz = (@m.xstage.xmk11.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xstage.xmk11.msky130_fd_pr__nfet_01v8_lvt[gmbs]) / (twopi * c_cascode_d) * 1e-6

echo "cg_g_ff = $&cg_g_ff"
echo "f_push_mirror_mhz = $&f_push_mirror_mhz"
echo "f_pull_mirror_mhz = $&f_pull_mirror_mhz"
echo "f_cascode_p_mhz = $&f_cascode_p_mhz"
echo "f_cascode_n_mhz = $&f_cascode_n_mhz"
echo "f_cascode_d_mhz = $&f_cascode_d_mhz"
.endc
.end
