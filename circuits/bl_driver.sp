* bl_driver: bitline write driver
* bl = d and blb = not d while we is high, both high otherwise
.subckt bl_driver d we bl blb vdd vss

* data inverter
xpi db d vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xni db d vss vss sg13_lv_nmos w=0.15u l=0.13u

* bl = nand(we, db)
xpb1 bl  we vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; restores the pair high after a write
xpb2 bl  db vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnb1 bl  we nb  vss sg13_lv_nmos w=1.20u l=0.13u   ; stacked pull-down, pulls 16 cells' high node through the access device
xnb2 nb  db vss vss sg13_lv_nmos w=1.20u l=0.13u

* blb = nand(we, d)
xpc1 blb we vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpc2 blb d  vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xnc1 blb we nc  vss sg13_lv_nmos w=1.20u l=0.13u
xnc2 nc  d  vss vss sg13_lv_nmos w=1.20u l=0.13u
.ends bl_driver
