* Bias generator, start-up and power-down switches

* The reference is a self-cascode of long nfets (MB1, MB2) that takes the difference of gate
* voltages of a weak-inversion pair (MB3 against the 16 units of MB4). MB1 then sits at a fixed
* inversion level, so the unit current follows the specific current of its units and not the
* threshold voltage. The reference runs on its own pfet diode MB26, and each line has a diode of
* its own fed from the reference, so that the heavy lines stay outside the reference's loop.
.subckt ccii_bias vdd vss pd vdds vbn vbp vfold vcn vcp

* Switch the bias rail. MP1 is long, because a short pfet lvt leaks far more than the whole
* block may draw in power-down at the fast corners.
xMP1 vdds pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2

* Mirror the reference current into its three branches
xMB26 vr vr vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB6 a vr vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB24 g vr vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Set the pair's difference of gate voltages across the triode half of the self-cascode
xMB3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMB4 vr a m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=16 mult=16

* Stack 12 units for the saturated half of the self-cascode
xMB2_1 g g mb2s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_2 mb2s1 g mb2s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_3 mb2s2 g mb2s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_4 mb2s3 g mb2s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_5 mb2s4 g mb2s5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_6 mb2s5 g mb2s6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_7 mb2s6 g mb2s7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_8 mb2s7 g mb2s8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_9 mb2s8 g mb2s9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_10 mb2s9 g mb2s10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_11 mb2s10 g mb2s11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB2_12 mb2s11 g m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1

* Stack 6 units for the triode half
xMB1_1 m g mb1s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB1_2 mb1s1 g mb1s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB1_3 mb1s2 g mb1s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB1_4 mb1s3 g mb1s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB1_5 mb1s4 g mb1s5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMB1_6 mb1s5 g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1

* Drive the pfet bias line
xMB25 vbp a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMB5 vbp vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Drive the nfet bias line
xMB8 vbn vr vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB7 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Drive the folding line
xMB23 vfold a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMB22 vfold vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1

* Kick the reference while the self-cascode's gate is low. MS10 turns off once g rises, and MS12
* holds x low once the pair carries current, so the kick draws nothing while the reference runs.
xMS11 xs pd vr vdds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=1
xMS10 x g xs vdds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=1
xMS12 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMS13 vr x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=1

* Couple x to the switched rail. MS10 alone is too weak at ss and sf 27 C to lift x on a 1 ms
* ramp, where the reference then stays near zero, and the capacitor holds x up while the rail
* rises and nothing but the missing current leaves MS12 off.
xCS1 x vdds sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Compare the nfet bias line's current with the reference's
xMS5_1 jn vr ms5s1 vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMS5_2 ms5s1 vr vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMS4_1 jn vbn ms4s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMS4_2 ms4s1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Lift the nfet bias and cascode lines while jn is high
xMS6 vdds jn vbn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1
xMS7 vdds jn vcn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1

* Compare the folding line's current with the reference's
xMS2_1 jf a ms2s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMS2_2 ms2s1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMS1_1 jf vfold ms1s1 vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1
xMS1_2 ms1s1 vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=1

* Lower the folding and pfet cascode lines while jf is low, and pull the folding line back up
* while jf is high
xMS9 vss jf vfold vdds sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4
xMS8 vss jf vcp vdds sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=1
xMS16 vdds jf vfold vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 mult=2

* Compare the pfet bias line's current with the reference's
xMS15_1 jb a ms15s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMS15_2 ms15s1 a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMS14_1 jb vbp ms14s1 vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMS14_2 ms14s1 vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Lower the pfet bias line while jb is low, and pull it back up while jb is high
xMS3 vss jb vbp vdds sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=4 mult=4
xMS17 vdds jb vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=2 mult=2

* Hold the kick and the nfet comparison low in power-down
xMP8 x pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xMP9 jn pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1

* Hold the nfet lines low in power-down
xMP4 vbn pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xMP5 vcn pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1

* Hold the pair's gate and the self-cascode's gate low in power-down, so that the reference
* cannot run from MP1's leakage and the kick finds g low at the PD edge
xMP7 a pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
xMP10 g pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1
.ends ccii_bias
