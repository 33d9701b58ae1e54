* ml_precharge: match-line hold-low and base current source
.subckt ml_precharge ml seb_l rst_l vbias vdd vss
* Junctions are the drawn row's, set with pre_layout=0 from its extraction by scripts/drawn_junctions.py.

* hold-low
* The stack pulls the ML only while both phases are high, so it starts after the latch has closed and
* the feedback is off (rst_l) and lets go as soon as SE rises (seb_l), without waiting for rst_l to fall.
xnpd ml rst_l hl vss sg13_lv_nmos w=0.15u l=0.13u ad=0.1027p pd=1.37u as=0.03525p ps=0.62u pre_layout=0
xnpe hl seb_l vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.03525p pd=0.62u as=0.1027p ps=1.37u pre_layout=0

* base current
* The switch sits at the ML, so the ML carries one small drain and the source's own drain stays off it.
xpsrc src vbias vdd vdd sg13_lv_pmos w=0.50u l=0.50u ad=0.1164p pd=1.025u as=0.17p ps=1.68u pre_layout=0 ; one bias unit, the seventh share of the charging current
xpsw ml seb_l src vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.1027p pd=1.37u as=0.1164p ps=1.025u pre_layout=0 ; switch
.ends ml_precharge
