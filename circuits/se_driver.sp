* se_driver: sense-enable phases for the array
.subckt se_driver se se_l seb_l rst_l vdd vss

* seb_l, one stage from SE
xpb seb_l se vdd vdd sg13_lv_pmos w=2.00u l=0.13u   ; 16 rows of latch, load and source switch gates with the column wire, about 40 fF
xnb seb_l se vss vss sg13_lv_nmos w=1.00u l=0.13u

* se_l, two stages from SE
* The small first stage keeps se_l within one gate delay of seb_l.
xpa sea se vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xna sea se vss vss sg13_lv_nmos w=0.30u l=0.13u
xps se_l sea vdd vdd sg13_lv_pmos w=1.60u l=0.13u   ; 16 rows of latch clock gates with the column wire, about 30 fF
xns se_l sea vss vss sg13_lv_nmos w=0.80u l=0.13u

* delay line for the late phase
xp1 d1 se_l vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn1 d1 se_l vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 d4 d3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* rst_l = nor(se_l, d4)
* It falls with se_l at the SE rising edge and rises four stages after the latch has closed.
xpr1 rn  d4   vdd vdd sg13_lv_pmos w=1.20u l=0.13u   ; series pull-up, the late edge needs no speed
xpr2 rst_l se_l rn vdd sg13_lv_pmos w=1.20u l=0.13u
xnr1 rst_l se_l vss vss sg13_lv_nmos w=0.60u l=0.13u ; releases 16 hold-lows and sense resets at the SE rising edge
xnr2 rst_l d4   vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends se_driver
