* wiring of a made-up column line
.subckt line bl[0] sel0 vdd vss
C1 bl[0] dbl0 1f
C2 bl[0] vss 2.5e-15
c3 dbl0 vss 2F
Cx dbl0 vdd 2.5fF
X1 bl[0] sel0 dbl0 vss sg13_lv_nmos w=1u l=0.13u
.ends line
