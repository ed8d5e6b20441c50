* CCII+ input stage candidates

* Native pair with a wide pfet lvt pair (first candidate)
*
* M1 (Y) and M4 (X) fold into the top nodes fa and fb, M2 (Y) and M3 (X) enter the folding
* mirror at na and nb, so that G rises when Y rises above X. MB11 steers the pfet tail into
* MB12 near the top of the range, and MB13 adds that current to the native tail.
.subckt ccii_input vdds vss y x g vbn vbp vfold vcn vcp

* Native pair and its tail
xM1 fa y sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=10 mult=10
xM4 fb x sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=10 mult=10
xMB9 sn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4 mult=4

* Pfet pair in its own well and its tail
xM2 na y sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8
xM3 nb x sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8
xMB10 sp vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4 mult=4

* Steer the pfet tail into the native tail.
* MB11 has as many units as both pair devices together, so that it takes the tail while MB10
* still has about 3 UT across it. With two units it took the tail only at S_p = vdds.
xMB20 steer steer vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=1
xMB21 steer vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMB11 st steer sp sp sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=16 mult=16
xMB12 st st vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4 mult=4
xMB13 sn st vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4 mult=4

* Folding sources and their cascodes.
* Use two long cascode units (2/4 um) so that, with the cascode line of ccii_cascode_bias, the
* folding nodes sit 0.05 to 0.07 V below vdds and the native pair keeps its drain above its
* source near the top of the range.
xM5 fa vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=5 mult=5
xM6 fb vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=5 mult=5
xMK7 mg vcp fa vdds sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 mult=2
xMK8 g vcp fb vdds sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 mult=2

* Folding mirror and its cascodes
xM7 na mg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=3 mult=3
xM8 nb mg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=3 mult=3
xMK9 mg vcn na vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4
xMK10 g vcn nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4
.ends ccii_input

* Native pair with an nfet lvt pair (second candidate)
*
* Both pairs fold into the top nodes fa and fb. MB11 draws the nfet lvt tail out of the native
* pair's source near the bottom of the range, so that the native tail takes it over. Near the top
* of the range MB32 takes the native tail away, and MB33 to MB36 add it to the nfet lvt tail.
.subckt ccii_input_nlvt vdds vss y x g vbn vbp vfold vcn vcp

* Native pair and its tail
xM1 da y sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=10 mult=10
xM4 db x sn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 m=10 mult=10
xMB9 tn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4 mult=4

* Isolate the native drains from the folding nodes.
* At sf 85 C the native pair's source rises above its drains near Vy = 0.8 V, and without these
* cascodes its channels shunt fa to fb. With the tail taken away they carry nothing.
xMK12 fa vdds da vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=32 mult=32
xMK13 fb vdds db vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=32 mult=32

* Steer the native tail away as its source nears its drains.
* MB32 has 32 times the units of MB28 and MB29 together, so that it takes the tail while the
* native pair still has about 3 nUT across it.
xMB28 sn da tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 mult=2
xMB29 sn db tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 mult=2
xMB32 ht sn tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=128 mult=128

* Add the steered current to the nfet lvt tail
xMB33 ht ht vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB34 hn ht vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB35 hn hn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
xMB36 sl hn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Nfet lvt pair and its tail
xM2 fa y sl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 mult=4
xM3 fb x sl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 mult=4
xMB10 sl vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4 mult=4

* Draw the nfet lvt tail out of the native pair's source.
* MB11 has as many units as both pair devices together, so that it takes the tail while MB10
* still has about 3 UT across it. With two units it took the tail only at a source of 0 V.
xMB20 steer steer vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1
xMB21 steer vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB11 sn steer sl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=16 mult=16

* Folding sources and their cascodes, long units as in ccii_input
xM5 fa vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=9 mult=9
xM6 fb vfold vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=9 mult=9
xMK7 mg vcp fa vdds sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 mult=2
xMK8 g vcp fb vdds sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 mult=2

* Folding mirror and its cascodes
xM7 na mg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=3 mult=3
xM8 nb mg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=3 mult=3
xMK9 mg vcn na vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4
xMK10 g vcn nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4
.ends ccii_input_nlvt
