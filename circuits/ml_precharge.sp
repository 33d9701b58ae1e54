* ml_precharge: match-line hold-low and base current source
.subckt ml_precharge ml seb_l rst_l vbias vdd vss

* hold-low
* Gated by the late phase, so it pulls the ML only after the latch has closed and the feedback is off.
xnpd ml rst_l vss vss sg13_lv_nmos w=0.15u l=0.13u  ; weak on purpose, brings a matched ML under 20 mV within 0.5 ns

* base current
* The switch sits at the ML, so the ML carries one small drain and the source's own drain stays off it.
xpsrc src vbias vdd vdd sg13_lv_pmos w=0.50u l=0.50u  ; one bias unit, 0.78 uA at typical
xpsw ml seb_l src vdd sg13_lv_pmos w=0.30u l=0.13u    ; switch, drops a few millivolts at the base current
.ends ml_precharge
