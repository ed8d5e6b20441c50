* Low-voltage cascode bias of the X and Z branches

* Each cascode gate line is one long, narrow diode run at many times the cascodes' current
* density, so that the mirror drains under the cascodes sit a few UT from their rails.
.subckt ccii_cascode_bias vdds vss vbn vbp vcn vcp

* Feed the nfet cascode diode from a pfet bias unit
xMB15 vcn vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Set the nfet cascode gate line
xMK1 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=1

* Feed the pfet cascode diode from an nfet bias unit
xMB16 vcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Set the pfet cascode gate line
xMK2 vcp vcp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=2 mult=2

.ends ccii_cascode_bias
