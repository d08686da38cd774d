* bitcell8t, extracted by Magic
.subckt bitcell8t bl blb wl cal vdd vss
X0 vss dnb dn vss sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 pn cal dn vdd sg13_lv_pmos ad=73.25f pd=0.81u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X2 vdd dnb pn vdd sg13_lv_pmos ad=55.5f pd=0.74u as=73.25f ps=0.81u w=0.15u l=0.13u pre_layout=0
X3 dnb cal pnb vdd sg13_lv_pmos ad=0.136p pd=1.48u as=73.25f ps=0.81u w=0.4u l=0.13u pre_layout=0
X4 dnb dn vss vss sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X5 pnb dn vdd vdd sg13_lv_pmos ad=73.25f pd=0.81u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X6 pn wl bl vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 blb wl pnb vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 bl cal 9.535e-17
Cw1 bl dn 3.484e-17
Cw2 bl pn 3.1245e-16
Cw3 bl vdd 1.689e-17
Cw4 bl vss 1.7809e-16
Cw5 bl wl 1.1032e-16
Cw6 blb cal 9.535e-17
Cw7 blb dnb 2.801e-17
Cw8 blb pnb 3.1245e-16
Cw9 blb vdd 1.648e-17
Cw10 blb vss 1.8045e-16
Cw11 blb wl 1.1032e-16
Cw12 cal dn 3.308e-17
Cw13 cal dnb 3.999e-17
Cw14 cal pn 3.4594e-16
Cw15 cal pnb 3.4579e-16
Cw16 cal vdd 4.5055e-16
Cw17 cal vss 1.7482e-16
Cw18 cal wl 1.5018e-16
Cw19 dn dnb 3.0248e-16
Cw20 dn pn 1.2475e-16
Cw21 dn pnb 7.85e-18
Cw22 dn vdd 7.165e-17
Cw23 dn vss 2.4474e-16
Cw24 dn wl 1.442e-17
Cw25 dnb pn 1.295e-17
Cw26 dnb pnb 1.5816e-16
Cw27 dnb vdd 1.338e-16
Cw28 dnb vss 1.7385e-16
Cw29 dnb wl 1.187e-17
Cw30 pn pnb 2.56e-18
Cw31 pn vdd 3.494e-17
Cw32 pn vss 5.718e-17
Cw33 pn wl 1.1678e-16
Cw34 pnb vdd 3.366e-17
Cw35 pnb vss 5.656e-17
Cw36 pnb wl 1.1678e-16
Cw37 vdd vss 8.689e-17
Cw38 vdd wl 1.182e-17
Cw39 vss wl 6.7083e-16
.ends bitcell8t
