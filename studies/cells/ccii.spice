* CCII+ current conveyor, the whole block of the sizing study

.include studies/cells/bias.spice
.include studies/cells/cascode_bias.spice
.include studies/cells/input.spice
.include studies/cells/output.spice
.include studies/cells/zero.spice

* The block with G split into the fold's side g and the output stage's gates, and with the lines
* that a copy of the output stage needs, so that the loop deck can break G and load it alike
.subckt ccii_open y x z pd vdd vss g gates vdds vbp vcn vcp

* Bias lines, gated by PD
xbias vdd vss pd vdds vbn vbp vfold vcn vcp ccii_bias
xcascode_bias vdds vss vbn vbp vcn vcp ccii_cascode_bias

* Input pairs and fold into G
xinput vdds vss y x g vbn vbp vfold vcn vcp ccii_input_nlvt

* Class-AB output into X and its copy into Z
xoutput vdd vdds vss pd gates x z vbp vcn vcp ccii_output

* Lead zero at G, returned to ground. G keeps its level on CC through power-down.
xzero vdds vss g vss vbn vbp ccii_zero
.ends ccii_open

* The whole block
.subckt ccii y x z pd vdd vss
xcore y x z pd vdd vss g g vdds vbp vcn vcp ccii_open
.ends ccii
