* mlsa: active-feedback match-line sense amplifier
.subckt mlsa ml se vref vbias match vdd vss

* local SE buffer
xpb1 seb se  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb1 seb se  vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb2 sel seb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb2 sel seb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb3 selb sel vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb3 selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb4 selbb selb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb4 selbb selb vss vss sg13_lv_nmos w=0.15u l=0.13u

* referenced input
* The common-gate input passes the load current into the ML while the ML is below VON. Above VON it can't,
* so the sense node rises. The onset is set by the replica in ml_bias, not by a raw threshold.
xni sns vref ml vss sg13_lv_nmos w=0.90u l=0.25u       ; six replicas wide, W/L=3.6 keeps 6 uA in moderate inversion, sigma(VT) 8 mV
xpl ld  vbias vdd vdd sg13_lv_pmos w=1.50u l=0.25u     ; six bias units, 6 uA, most of the ML charging current
xpls sns selb ld vdd sg13_lv_pmos w=0.15u l=0.13u      ; load switch, no current while SE is low
xnrs sns selb vss vss sg13_lv_nmos w=0.15u l=0.13u     ; holds the sense node low while SE is low, released a stage after the latch closes

* feedback
* The inverter NMOS is 0.25u long, so its threshold sits about 80 mV under a minimum device's at slow and cold.
xpi fb sns vdd vdd sg13_lv_pmos w=0.15u l=0.30u        ; weak pull-up lowers the trip point toward the NMOS threshold
xni2 fb sns vss vss sg13_lv_nmos w=0.40u l=0.25u
xpr sns fb vdd vdd sg13_lv_pmos w=0.15u l=0.13u        ; regenerative pull-up, off while a miss holds fb high
xpf fd fb vdd vdd sg13_lv_pmos w=0.80u l=0.13u         ; feedback source
xnfc fd vdd ml vss sg13_lv_nmos w=0.50u l=0.13u        ; clamp, stops a matched ML near 0.45 V at typical instead of the rail
xpfr fb selbb vdd vdd sg13_lv_pmos w=0.30u l=0.13u     ; turns the feedback off four stages after the strobe, once the latch has closed

* output latch, clocked inverters, master transparent while SE is high
* The master node is dynamic while SE is low, so the slave holds the decision by charge on it until
* the next SE rising edge.
xpm1 m1a fb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpm2 m   seb m1a vdd sg13_lv_pmos w=0.15u l=0.13u
xnm2 m   sel m1b vss sg13_lv_nmos w=0.15u l=0.13u
xnm1 m1b fb  vss vss sg13_lv_nmos w=0.15u l=0.13u
xps1 s1a m   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xps2 s   sel s1a vdd sg13_lv_pmos w=0.15u l=0.13u
xns2 s   seb s1b vss sg13_lv_nmos w=0.15u l=0.13u
xns1 s1b m   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk1 k1a match vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpk2 s   seb k1a vdd sg13_lv_pmos w=0.15u l=0.13u     ; keeper, active while SE is high
xnk2 s   sel k1b vss sg13_lv_nmos w=0.15u l=0.13u
xnk1 k1b match vss vss sg13_lv_nmos w=0.15u l=0.13u
xpo match s vdd vdd sg13_lv_pmos w=0.30u l=0.13u       ; drives the encoder input, about 2 fF
xno match s vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends mlsa
