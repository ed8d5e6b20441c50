* run at ff, 1.8 v, 85 c, res low, cap low
.include cells.spice
.param vmid = {vdd / 2}
xnlvt_a  d1_nlvt_a  0 d2_nlvt_a  0 0 0 pair_nlvt_w2_l1_u2
vd1_nlvt_a d1_nlvt_a 0 dc {vmid} ac 1
vd2_nlvt_a d2_nlvt_a 0 dc {vmid}
xnlvt_b  d1_nlvt_b  0 d2_nlvt_b  0 0 0 pair_nlvt_w2_l1_u2
vd1_nlvt_b d1_nlvt_b 0 dc {vmid}
vd2_nlvt_b d2_nlvt_b 0 dc {vmid} ac 1
xringnlvt_a  d1_ringnlvt_a  0 d2_ringnlvt_a  0 0 0 sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2
vd1_ringnlvt_a d1_ringnlvt_a 0 dc {vmid} ac 1
vd2_ringnlvt_a d2_ringnlvt_a 0 dc {vmid}
xringnlvt_b  d1_ringnlvt_b  0 d2_ringnlvt_b  0 0 0 sub_ring_w1_c1_around_pair_nlvt_w2_l1_u2
vd1_ringnlvt_b d1_ringnlvt_b 0 dc {vmid}
vd2_ringnlvt_b d2_ringnlvt_b 0 dc {vmid} ac 1
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
foreach pair nlvt ringnlvt
let c1_ff = -imag(i(vd1_{$pair}_a)) / omega * 1e15
let c2_ff = -imag(i(vd2_{$pair}_b)) / omega * 1e15
let mismatch_pct = abs(c1_ff - c2_ff) / ((c1_ff + c2_ff) / 2) * 100
echo pair $pair
print c1_ff c2_ff
print mismatch_pct
end
.endc
.end
