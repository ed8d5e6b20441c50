* Input range bench of the CCII+ input stage

* The deck that includes this bench places four copies of its candidate and names its kind:
*   xa vdd 0 y x ga vbn vbp vfold vcn vcp CELL     stage in the loop
*   xp vdd 0 y xp gp vbn vbp vfold vcn vcp CELL    Gm probe, X half a step below the loop's X
*   xm vdd 0 y xm gm vbn vbp vfold vcn vcp CELL    Gm probe, X half a step above the loop's X
*   xc vdd 0 y xc gc vbn vbp vfold vcn vcp CELL    G probe at Vy = 0.5 V
*   vcandidate candidate 0 0 (pfet lvt pair) or 1 (nfet lvt pair)
* and includes studies/cells/cascode_bias.spice for the cascode lines.
* vdds is tied to vdd, so that the stage sees the whole supply.

* Tighten the tolerances, since the gain error is read from steps of 5 mV
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* Drive the supply and Y
vvdd vdd 0 {vdd}
vy y 0 dc 0.5

* Generate the nfet and pfet bias lines
ibn vdd vbn 25n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
ibp vbp 0 25n
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4

* Generate the folding line
ifold vfold 0 25n
xfold vfold vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8

* Generate the low-voltage cascode lines with the block's own cascode bias
xcascode vdd 0 vbn vbp vcn vcp ccii_cascode_bias

* Set G's level with a replica of M11 at its idle current
igref vdd gref 40n
xgref gref gref 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2 mult=2

* Close the loop with an ideal second stage of gain 1000 around G's level.
* The tanh keeps X between -0.2 and 1.2 V, so that a stage at the end of its range cannot
* drive the X-side gates to hundreds of volts.
bx x 0 v = 0.5 + 0.7 * tanh(1000 * (v(ga) - v(gref)) / 0.7)
cx x 0 1p

* Hold the Gm probes' G at the loop's G, and their X half a step from the loop's X
bxp xp 0 v = v(x) - 0.5m
bxm xm 0 v = v(x) + 0.5m
egp gp1 0 ga 0 1
vgp gp gp1 0
egm gm1 0 ga 0 1
vgm gm gm1 0

* Hold the G probe's X at the loop's X, and its G at the loop's G plus a test source
exc xc 0 x 0 1
egc gc1 0 ga 0 1
vgc gc gc1 dc 0 ac 1

.control
set noaskquit

* Read the candidate
op
let nlvt = v(candidate)

* Keep the currents of the second pair
if nlvt > 0.5
  save all @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xa.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
else
  save all @m.xa.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
end

* Sweep Vy over the supply
dc vy 0 1 0.005
let nlvt = v(candidate)[0]
let vyv = v(y)
let vxv = v(x)
if nlvt > 0.5
  let pair = abs(@m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xa.xm3.msky130_fd_pr__nfet_01v8_lvt[id])
else
  let pair = abs(@m.xa.xm2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xa.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
end

* Take Gm from the two probes, 1 mV apart
let gmv = (i(vgp) - i(vgm)) / 1m

* Take the folding sources' drop at both top nodes
let fold = v(vdd) - v(xa.fa)
let foldb = v(vdd) - v(xa.fb)

* Scan the window from 0.2 to 0.8 V
let count = length(vyv)
let k = 0
let gainerr = 0
let gmmin = 1
let gmmax = 0
let foldmin = 1
let mid = 0
while k < count
  let vk = vyv[k]
  if vk > 0.2 - 1e-6
    if vk < 0.8 + 1e-6
      let gmk = gmv[k]
      if gmk < gmmin
        let gmmin = gmk
      end
      if gmk > gmmax
        let gmmax = gmk
      end
      if fold[k] < foldmin
        let foldmin = fold[k]
      end
      if foldb[k] < foldmin
        let foldmin = foldb[k]
      end
      if vyv[k + 1] < 0.8 + 1e-6
        let slope = (vxv[k + 1] - vxv[k]) / (vyv[k + 1] - vk)
        let errk = abs(slope - 1)
        if errk > gainerr
          let gainerr = errk
        end
      end
    end
  end
  if abs(vk - 0.5) < 1e-6
    let mid = k
  end
  let k = k + 1
end

* Find the band around 0.5 V where X stays within 5 mV of Y
let k = mid
let top = vyv[mid]
while k < count
  if abs(vxv[k] - vyv[k]) > 5m
    break
  end
  let top = vyv[k]
  let k = k + 1
end
let k = mid
let bottom = vyv[mid]
while k >= 0
  if abs(vxv[k] - vyv[k]) > 5m
    break
  end
  let bottom = vyv[k]
  let k = k - 1
end

* Find where the second pair's current falls to half of its largest value.
* The pfet pair fades at the top and the nfet lvt pair at the bottom, so scan from that end;
* a pair that never fades prints the far end of the sweep.
let half = vecmax(pair) / 2
if nlvt > 0.5
  let handover = 0
  let k = 0
  while k < count
    if pair[k] >= half
      if k > 0
        let handover = vyv[k - 1] + (half - pair[k - 1]) * (vyv[k] - vyv[k - 1]) / (pair[k] - pair[k - 1])
      end
      break
    end
    let k = k + 1
  end
else
  let handover = 1
  let k = count - 1
  while k >= 0
    if pair[k] >= half
      if k < count - 1
        let handover = vyv[k] + (pair[k] - half) * (vyv[k + 1] - vyv[k]) / (pair[k] - pair[k + 1])
      end
      break
    end
    let k = k - 1
  end
end

* Convert the figures
let gain_error_pct = gainerr * 100
let vos_mv = (vxv[mid] - vyv[mid]) * 1000
let vy_handover_v = handover
let gm_min_us = gmmin * 1e6
let gm_max_us = gmmax * 1e6
let gm_spread = gmmax / gmmin
let vy_top_v = top
let vy_bottom_v = bottom
let fold_vsd_min_v = foldmin
let pair_max_na = vecmax(pair) * 1e9

* Print the figures of the sweep
echo "gain_error_pct = $&gain_error_pct"
echo "vos_mv = $&vos_mv"
echo "vy_handover_v = $&vy_handover_v"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "gm_spread = $&gm_spread"
echo "vy_top_v = $&vy_top_v"
echo "vy_bottom_v = $&vy_bottom_v"
echo "fold_vsd_min_v = $&fold_vsd_min_v"
echo "pair_max_na = $&pair_max_na"

* Take R_G from a 10 mV step of G at Vy = 0.5 V
dc vgc -5m 5m 1m
let igc = i(vgc)
let r_g_mohm = -10m / (igc[10] - igc[0]) / 1e6
let g_level_v = v(ga)[5]
echo "g_level_v = $&g_level_v"
echo "r_g_mohm = $&r_g_mohm"

* Take C at G from the admittance at 100 kHz
ac lin 1 100k 100k
let c_g_ff = -imag(i(vgc)) / (2 * pi * 100k) * 1e15
echo "c_g_ff = $&c_g_ff"

quit
.endc
