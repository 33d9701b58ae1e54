* ml_precharge: match-line hold-low and base current source
.subckt ml_precharge ml se vbias vdd vss

* local SE inverter
xpi seb se vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni seb se vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold-low
xnpd ml seb vss vss sg13_lv_nmos w=0.15u l=0.13u   ; weak on purpose, brings a matched ML under 20 mV within 0.5 ns

* base current
* The switch sits at the ML, so the ML carries one small drain and the source's own drain stays off it.
xpsrc src vbias vdd vdd sg13_lv_pmos w=0.25u l=0.25u  ; one bias unit, 1 uA at typical
xpsw ml seb src vdd sg13_lv_pmos w=0.30u l=0.13u      ; switch, drops a few millivolts at the base current
.ends ml_precharge
