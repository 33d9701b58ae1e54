* sl_driver: search-line driver
.subckt sl_driver in out vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; first stage, fanout 3 into the output stage
xn1 mid in  vss vss sg13_lv_nmos w=0.30u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=1.60u l=0.13u   ; 16 compare gates of 0.22u and the column wire, about 12 fF
xn2 out mid vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends sl_driver
