* wl_driver: wordline driver
.subckt wl_driver in wl vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=0.60u l=0.13u   ; first stage, fanout 3 into the output stage
xn1 mid in  vss vss sg13_lv_nmos w=0.30u l=0.13u
xp2 wl  mid vdd vdd sg13_lv_pmos w=1.60u l=0.13u   ; 64 access gates of 0.2u and the row wire, about 30 fF
xn2 wl  mid vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends wl_driver
