* ref_sense: precharge-high match line with an inverter sense
.subckt ref_sense ml se_l seb_l match vdd vss

* precharge and keeper
xppre ml se_l vdd vdd sg13_lv_pmos w=0.40u l=0.13u     ; restores a discharged ML well within the 2.3 ns with SE low
xpkeep ml fb vdd vdd sg13_lv_pmos w=0.15u l=0.50u      ; weak keeper, a one-bit miss sinks several times its current

* inverter sense
xpi fb ml vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xni fb ml vss vss sg13_lv_nmos w=0.15u l=0.13u         ; trip point near mid-supply

* output latch, the MLSA's own
xlat fb se_l seb_l match vdd vss ml_latch
.ends ref_sense
