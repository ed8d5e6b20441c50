* Pair drain capacitance: drain admittance of each half at 1 MHz, gates at their sources

* Each cell appears twice: copy a drives drain 1 with AC and copy b drives drain 2, so that
* the other drain is at AC ground in each copy. Gates sit at their sources and the drains at
* half the supply. A guard ring around a pair has the pair's ports, so it is wired as the pair.
.param vmid = {vdd / 2}
vsupply vdd 0 {vdd}

* nfet cells: sources, gates and bulk at ground
xnlvt_a  d1_nlvt_a  0 d2_nlvt_a  0 0 0 pair_nlvt_w2_l1_u2
vd1_nlvt_a d1_nlvt_a 0 dc {vmid} ac 1
vd2_nlvt_a d2_nlvt_a 0 dc {vmid}
xnlvt_b  d1_nlvt_b  0 d2_nlvt_b  0 0 0 pair_nlvt_w2_l1_u2
vd1_nlvt_b d1_nlvt_b 0 dc {vmid}
vd2_nlvt_b d2_nlvt_b 0 dc {vmid} ac 1

xnnvt_a  d1_nnvt_a  0 d2_nnvt_a  0 0 0 pair_nnvt_w4_l0p9_u2
vd1_nnvt_a d1_nnvt_a 0 dc {vmid} ac 1
vd2_nnvt_a d2_nnvt_a 0 dc {vmid}
xnnvt_b  d1_nnvt_b  0 d2_nnvt_b  0 0 0 pair_nnvt_w4_l0p9_u2
vd1_nnvt_b d1_nnvt_b 0 dc {vmid}
vd2_nnvt_b d2_nnvt_b 0 dc {vmid} ac 1

xccnlvt_a  d1_ccnlvt_a  0 d2_ccnlvt_a  0 0 0 ccpair_nlvt_w2_l1_u2_abba
vd1_ccnlvt_a d1_ccnlvt_a 0 dc {vmid} ac 1
vd2_ccnlvt_a d2_ccnlvt_a 0 dc {vmid}
xccnlvt_b  d1_ccnlvt_b  0 d2_ccnlvt_b  0 0 0 ccpair_nlvt_w2_l1_u2_abba
vd1_ccnlvt_b d1_ccnlvt_b 0 dc {vmid}
vd2_ccnlvt_b d2_ccnlvt_b 0 dc {vmid} ac 1

xccnnvt_a  d1_ccnnvt_a  0 d2_ccnnvt_a  0 0 0 ccpair_nnvt_w4_l0p9_u4_abba_baab
vd1_ccnnvt_a d1_ccnnvt_a 0 dc {vmid} ac 1
vd2_ccnnvt_a d2_ccnnvt_a 0 dc {vmid}
xccnnvt_b  d1_ccnnvt_b  0 d2_ccnnvt_b  0 0 0 ccpair_nnvt_w4_l0p9_u4_abba_baab
vd1_ccnnvt_b d1_ccnnvt_b 0 dc {vmid}
vd2_ccnnvt_b d2_ccnnvt_b 0 dc {vmid} ac 1

xringnlvt_a  d1_ringnlvt_a  0 d2_ringnlvt_a  0 0 0 sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2
vd1_ringnlvt_a d1_ringnlvt_a 0 dc {vmid} ac 1
vd2_ringnlvt_a d2_ringnlvt_a 0 dc {vmid}
xringnlvt_b  d1_ringnlvt_b  0 d2_ringnlvt_b  0 0 0 sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2
vd1_ringnlvt_b d1_ringnlvt_b 0 dc {vmid}
vd2_ringnlvt_b d2_ringnlvt_b 0 dc {vmid} ac 1

* pfet cells: sources, gates and bulk at the supply
xplvt_a  d1_plvt_a  vdd d2_plvt_a  vdd vdd vdd pair_plvt_w4_l1_u2
vd1_plvt_a d1_plvt_a 0 dc {vmid} ac 1
vd2_plvt_a d2_plvt_a 0 dc {vmid}
xplvt_b  d1_plvt_b  vdd d2_plvt_b  vdd vdd vdd pair_plvt_w4_l1_u2
vd1_plvt_b d1_plvt_b 0 dc {vmid}
vd2_plvt_b d2_plvt_b 0 dc {vmid} ac 1

xccplvt_a  d1_ccplvt_a  vdd d2_ccplvt_a  vdd vdd vdd ccpair_plvt_w4_l1_u4_abab
vd1_ccplvt_a d1_ccplvt_a 0 dc {vmid} ac 1
vd2_ccplvt_a d2_ccplvt_a 0 dc {vmid}
xccplvt_b  d1_ccplvt_b  vdd d2_ccplvt_b  vdd vdd vdd ccpair_plvt_w4_l1_u4_abab
vd1_ccplvt_b d1_ccplvt_b 0 dc {vmid}
vd2_ccplvt_b d2_ccplvt_b 0 dc {vmid} ac 1

xringplvt_a  d1_ringplvt_a  vdd d2_ringplvt_a  vdd vdd vdd nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2
vd1_ringplvt_a d1_ringplvt_a 0 dc {vmid} ac 1
vd2_ringplvt_a d2_ringplvt_a 0 dc {vmid}
xringplvt_b  d1_ringplvt_b  vdd d2_ringplvt_b  vdd vdd vdd nwell_ring_w1_c1_around_pair_plvt_w4_l1_u2
vd1_ringplvt_b d1_ringplvt_b 0 dc {vmid}
vd2_ringplvt_b d2_ringplvt_b 0 dc {vmid} ac 1

.control
set noaskquit
ac lin 1 1meg 1meg

* Turn each drain current into a capacitance and compare the halves
let omega = 2 * pi * 1e6
foreach pair nlvt nnvt ccnlvt ccnnvt ringnlvt plvt ccplvt ringplvt
  let c1_ff = -imag(i(vd1_{$pair}_a)) / omega * 1e15
  let c2_ff = -imag(i(vd2_{$pair}_b)) / omega * 1e15
  let mismatch_pct = abs(c1_ff - c2_ff) / ((c1_ff + c2_ff) / 2) * 100
  echo pair $pair
  print c1_ff c2_ff
  print mismatch_pct
end
.endc
.end
