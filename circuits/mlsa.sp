* mlsa: active-feedback match-line sense amplifier
.subckt mlsa ml se_l seb_l rst_l vref vbias match vdd vss

* referenced input
* The common-gate input passes the load current into the ML while the ML is below VON. Above VON it can't,
* so the sense node rises. The onset is set by the replica in ml_bias, not by a raw threshold.
xni sns vref ml vss sg13_lv_nmos w=0.90u l=0.25u       ; six replicas wide, W/L=3.6 keeps 6 uA in moderate inversion, sigma(VT) 8 mV
xpl ld  vbias vdd vdd sg13_lv_pmos w=3.00u l=0.50u     ; six bias units, 4.7 uA, most of the ML charging current
xpls sns seb_l ld vdd sg13_lv_pmos w=0.15u l=0.13u     ; load switch, no current while SE is low
xnrs sns rst_l vss vss sg13_lv_nmos w=0.15u l=0.13u    ; holds the sense node low while SE is low, released after the latch closes

* feedback
* The inverter NMOS is 0.25u long, so its threshold sits about 80 mV under a minimum device's at slow and cold.
xpi fb sns vdd vdd sg13_lv_pmos w=0.15u l=0.30u        ; weak pull-up lowers the trip point toward the NMOS threshold
xni2 fb sns vss vss sg13_lv_nmos w=0.40u l=0.25u
xpr sns fb vdd vdd sg13_lv_pmos w=0.15u l=0.13u        ; regenerative pull-up, off while a miss holds fb high
xpfs fs seb_l vdd vdd sg13_lv_pmos w=1.00u l=0.13u     ; ends the feedback at the strobe, before the hold-low pulls the ML
xpf fd fb fs vdd sg13_lv_pmos w=0.80u l=0.13u          ; feedback source
xnfc fd vdd ml vss sg13_lv_nmos w=0.50u l=0.13u        ; clamp, stops a matched ML near 0.45 V at typical instead of the rail

* output latch
xlat fb se_l seb_l match vdd vss ml_latch
.ends mlsa
