* Mirror ratio error: each output current over its ratio times the input current

* Each mirror takes the unit current at IN through a zero-volt source that reads it. Each output
* is held at V(IN) by a VCVS, through a zero-volt source that reads its current in the same sense.
* A replica cascode sets VC. It is diode-connected at the unit current with its source held
* vdrain from the rail, so that every mirror drain sits vdrain from its rail.
* A guard ring around a mirror has the mirror's ports, so it is wired as the mirror.
.param iunit = 100n
.param vdrain = 0.15
vsupply vdd 0 {vdd}

* Set the nfet cascode gate
irep_n vdd vc_n {iunit}
xrep_n vc_n vc_n rep_n 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1
vrep_n rep_n 0 {vdrain}

* Set the pfet cascode gate
irep_p vc_p 0 {iunit}
xrep_p vc_p vc_p rep_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
vrep_p vdd rep_p {vdrain}

* nfet cascode mirror: currents into IN and OUT1
iin_ncascode vdd feed_ncascode {iunit}
vin_ncascode feed_ncascode in_ncascode 0
xncascode in_ncascode out1_ncascode vc_n 0 0 mirror_nlvt_w2_l2_r1_cascode_w2_l1
ehold1_ncascode hold1_ncascode 0 in_ncascode 0 1
vout1_ncascode hold1_ncascode out1_ncascode 0

* pfet cascode mirror: currents out of IN, OUT1 and OUT2
iin_pcascode feed_pcascode 0 {iunit}
vin_pcascode in_pcascode feed_pcascode 0
xpcascode in_pcascode out1_pcascode out2_pcascode vc_p vdd vdd mirror_plvt_w2_l2_r2r4_cascode_w2_l1
ehold1_pcascode hold1_pcascode 0 in_pcascode 0 1
vout1_pcascode out1_pcascode hold1_pcascode 0
ehold2_pcascode hold2_pcascode 0 in_pcascode 0 1
vout2_pcascode out2_pcascode hold2_pcascode 0

* nfet plain mirror: currents into IN and OUT1
iin_nplain vdd feed_nplain {iunit}
vin_nplain feed_nplain in_nplain 0
xnplain in_nplain out1_nplain 0 0 mirror_nlvt_w2_l2_r4_plain
ehold1_nplain hold1_nplain 0 in_nplain 0 1
vout1_nplain hold1_nplain out1_nplain 0

* nfet cascode mirror in a substrate ring: currents into IN and OUT1
iin_ringncascode vdd feed_ringncascode {iunit}
vin_ringncascode feed_ringncascode in_ringncascode 0
xringncascode in_ringncascode out1_ringncascode vc_n 0 0 sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1
ehold1_ringncascode hold1_ringncascode 0 in_ringncascode 0 1
vout1_ringncascode hold1_ringncascode out1_ringncascode 0

* pfet cascode mirror in an N-well ring: currents out of IN, OUT1 and OUT2
iin_ringpcascode feed_ringpcascode 0 {iunit}
vin_ringpcascode in_ringpcascode feed_ringpcascode 0
xringpcascode in_ringpcascode out1_ringpcascode out2_ringpcascode vc_p vdd vdd nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1
ehold1_ringpcascode hold1_ringpcascode 0 in_ringpcascode 0 1
vout1_ringpcascode out1_ringpcascode hold1_ringpcascode 0
ehold2_ringpcascode hold2_ringpcascode 0 in_ringpcascode 0 1
vout2_ringpcascode out2_ringpcascode hold2_ringpcascode 0

.control
set noaskquit
op

* Compare each output current with its ratio times the input current
echo mirror mirror_nlvt_w2_l2_r1_cascode_w2_l1 OUT1
let ratio_error_pct = abs(i(vout1_ncascode) / (1 * i(vin_ncascode)) - 1) * 100
print ratio_error_pct
echo mirror mirror_plvt_w2_l2_r2r4_cascode_w2_l1 OUT1
let ratio_error_pct = abs(i(vout1_pcascode) / (2 * i(vin_pcascode)) - 1) * 100
print ratio_error_pct
echo mirror mirror_plvt_w2_l2_r2r4_cascode_w2_l1 OUT2
let ratio_error_pct = abs(i(vout2_pcascode) / (4 * i(vin_pcascode)) - 1) * 100
print ratio_error_pct
echo mirror mirror_nlvt_w2_l2_r4_plain OUT1
let ratio_error_pct = abs(i(vout1_nplain) / (4 * i(vin_nplain)) - 1) * 100
print ratio_error_pct
echo mirror sub_ring_w1p5_c2_around_mirror_nlvt_w2_l2_r1_cascode_w2_l1 OUT1
let ratio_error_pct = abs(i(vout1_ringncascode) / (1 * i(vin_ringncascode)) - 1) * 100
print ratio_error_pct
echo mirror nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1 OUT1
let ratio_error_pct = abs(i(vout1_ringpcascode) / (2 * i(vin_ringpcascode)) - 1) * 100
print ratio_error_pct
echo mirror nwell_ring_w1p5_c2_around_mirror_plvt_w2_l2_r2r4_cascode_w2_l1 OUT2
let ratio_error_pct = abs(i(vout2_ringpcascode) / (4 * i(vin_ringpcascode)) - 1) * 100
print ratio_error_pct
.endc
.end
