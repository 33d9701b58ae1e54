* se_driver: sense-enable phases for the array
.subckt se_driver se se_l seb_l rst_l vdd vss

* seb_l, one stage from SE
* It leads se_l, so the master's PMOS clock is off before se_l falls and the reference line's
* precharge can flip d.
xpb seb_l se vdd vdd sg13_lv_pmos w=3.20u l=0.13u   ; 16 rows of 2.0 fF gates and 0.75 fF wire
xnb seb_l se vss vss sg13_lv_nmos w=1.60u l=0.13u

* se_l, two stages from SE
xpi sen se vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xni sen se vss vss sg13_lv_nmos w=0.60u l=0.13u
xps se_l sen vdd vdd sg13_lv_pmos w=1.60u l=0.13u   ; 16 rows of 0.8 fF gates and 0.75 fF wire
xns se_l sen vss vss sg13_lv_nmos w=0.80u l=0.13u

* delay line for the late phase
xp1 d1 sen vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn1 d1 sen vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 d4 d3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xn4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* rst_l = sen and d4
* It falls three stages after SE rises and rises six stages after SE falls, four after se_l.
xpn1 rn sen vdd vdd sg13_lv_pmos w=0.70u l=0.13u
xpn2 rn d4 vdd vdd sg13_lv_pmos w=0.70u l=0.13u
xnn2 rn d4 rnm vss sg13_lv_nmos w=0.70u l=0.13u
xnn1 rnm sen vss vss sg13_lv_nmos w=0.70u l=0.13u
xpr rst_l rn vdd vdd sg13_lv_pmos w=1.40u l=0.13u   ; 16 rows of 0.65 fF gates and 0.75 fF wire
xnr rst_l rn vss vss sg13_lv_nmos w=0.70u l=0.13u
.ends se_driver
