* ml_precharge: match-line hold-low and base current source
.subckt ml_precharge ml seb_l rst_l vbias vdd vss

* hold-low
* The stack pulls the ML only while both phases are high, so it starts after the latch has closed and
* the feedback is off (rst_l) and lets go as soon as SE rises (seb_l), without waiting for rst_l to fall.
xnpd ml rst_l hl vss sg13_lv_nmos w=0.15u l=0.13u
xnpe hl seb_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* base current
* The switch sits at the ML, so the ML carries one small drain and the source's own drain stays off it.
xpsrc src vbias vdd vdd sg13_lv_pmos w=0.50u l=0.50u  ; one bias unit, the seventh share of the charging current
xpsw ml seb_l src vdd sg13_lv_pmos w=0.15u l=0.13u    ; switch
.ends ml_precharge
