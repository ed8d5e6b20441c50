* Lead-zero resistor and capacitor at G

* Resistor from G to the top plate c of CC, two triode nfets gated by their replicas
.subckt ccii_zero_resistor vdds vss g c vbn vbp

* Feed each replica one pfet bias unit
xMB17 r1 vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB18 r2 vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1

* Gate the half at G from a replica referred to G
xCCB1 r1 r1 g vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4
xCCR1 g r1 mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=30 mult=30

* Gate the half at c from a replica referred to the middle node
xCCB2 r2 r2 mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4
xCCR2 mid r2 c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=30 mult=30

* Copy a pfet bias unit into an nfet diode, so that each sink below matches its replica's pfet feed
* at every corner. Sinks on vbn would leave the difference of the two bias lines, up to a fifth of
* the unit at the fast corners, flowing into G as an offset.
xMB37 sink vbp vdds vdds sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1
xMB38 sink sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Take the second replica's current out at the middle node, so that no bias current crosses CCR1
xMB19 mid sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1

* Take the first replica's current back out of G, so that the fold sees no bias current there
xMB27 g sink vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
.ends ccii_zero_resistor

* Put the resistor in series with CC, which returns to the line ret
.subckt ccii_zero vdds vss g ret vbn vbp
xR vdds vss g c vbn vbp ccii_zero_resistor

* Draw CC of about 4 pF with its top plate at c
xCC c ret sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends ccii_zero
