* Class-AB output stage with the cascoded X and Z branches

* G drives M11, whose current M9 mirrors into X (M10) and Z (M13), and M15, which steers the
* current of MB14 away from the diode M15D that mirrors into X (M12) and Z (M14). As G rises the
* push grows and the pull falls. MP2 switches the push mirror's rail, and MP3 holds the pull
* mirror's gate low in power-down. G keeps its level on CC through power-down.
.subckt ccii_output vdd vdds vss pd g x z vbp vcn vcp

* Switch the push mirror's rail
xMP2 rail pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=2 mult=2

* Feed the push mirror from G
xM11 push g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 mult=2
xM9 push push rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 m=1

* Push into X and Z through the pfet cascodes
xM10 push_x push rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 m=1
xMK3 x vcp push_x vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4
xM13 push_z push rail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 m=1
xMK4 z vcp push_z vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 m=4 mult=4

* Steer the class-AB source away from the pull diode
xMB14 pull vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 mult=8
xM15 pull g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8

* Cascode the pull diode so that its drain sits where M12's and M14's sit
xMK11 pull vcn pull_d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8
xM15D pull_d pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1

* Pull from X and Z through the nfet cascodes
xM12 pull_x pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
xMK5 x vcn pull_x vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8
xM14 pull_z pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=1
xMK6 z vcn pull_z vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8

* Hold the pull mirror's gate low in power-down
xMP3 pull pd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=1

.ends ccii_output
