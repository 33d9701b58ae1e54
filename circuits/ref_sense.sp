* ref_sense: precharge-high match line with an inverter sense
.subckt ref_sense ml se match vdd vss

* local SE buffer
xpb1 seb se  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb1 seb se  vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb2 sel seb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnb2 sel seb vss vss sg13_lv_nmos w=0.15u l=0.13u

* precharge and keeper
xppre ml sel vdd vdd sg13_lv_pmos w=0.40u l=0.13u      ; restores a discharged ML well within the 2.3 ns with SE low
xpkeep ml fb vdd vdd sg13_lv_pmos w=0.15u l=0.50u      ; weak keeper, a one-bit miss sinks several times its current

* inverter sense
xpi fb ml vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xni fb ml vss vss sg13_lv_nmos w=0.15u l=0.13u         ; trip point near mid-supply

* output latch, the MLSA's own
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
.ends ref_sense
