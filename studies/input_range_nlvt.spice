* CCII+ input stage, native and nfet lvt pair: input range, gain error, handover and Gm
.include studies/cells/input.spice
.include studies/cells/cascode_bias.spice

* Place the stage in the loop, the two Gm probes and the G probe
xa vdd 0 y x ga vbn vbp vfold vcn vcp ccii_input_nlvt
xp vdd 0 y xp gp vbn vbp vfold vcn vcp ccii_input_nlvt
xm vdd 0 y xm gm vbn vbp vfold vcn vcp ccii_input_nlvt
xc vdd 0 y xc gc vbn vbp vfold vcn vcp ccii_input_nlvt

* Name the second pair's kind for the bench
vcandidate candidate 0 1

.include studies/input_range_bench.inc
.end
