* ml_latch: match output latch
* q takes the complement of d at the falling edge of se_l and holds it until the next one.
.subckt ml_latch d se_l seb_l q vdd vss

* master, transparent while se_l is high
xpm1 m1a d    vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpm2 m   seb_l m1a vdd sg13_lv_pmos w=0.15u l=0.13u
xnm2 m   se_l m1b vss sg13_lv_nmos w=0.15u l=0.13u
xnm1 m1b d    vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave, transparent while se_l is low
* The master node is dynamic while se_l is low, so the slave holds the decision by charge on it until
* the next rising edge.
xps1 s1a m    vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xps2 s   se_l s1a vdd sg13_lv_pmos w=0.15u l=0.13u
xns2 s   seb_l s1b vss sg13_lv_nmos w=0.15u l=0.13u
xns1 s1b m    vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave keeper, active while se_l is high
xpk1 k1a q    vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpk2 s   seb_l k1a vdd sg13_lv_pmos w=0.15u l=0.13u
xnk2 s   se_l k1b vss sg13_lv_nmos w=0.15u l=0.13u
xnk1 k1b q    vss vss sg13_lv_nmos w=0.15u l=0.13u

* output
xpo q s vdd vdd sg13_lv_pmos w=0.30u l=0.13u       ; drives the encoder input, about 2 fF
xno q s vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ml_latch
