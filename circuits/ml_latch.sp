* ml_latch: match output latch
* q takes the complement of d at the falling edge of se_l and holds it until the next one.
.subckt ml_latch d se_l seb_l q vdd vss

* master input, on while se_l is high
* A clocked inverter leaves d with gate load only, so the MLSA's feedback node sees no contention.
xpcm pm seb_l vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpm m d pm vdd sg13_lv_pmos w=0.15u l=0.13u
xnm m d nm vss sg13_lv_nmos w=0.15u l=0.13u
xncm nm se_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* master keeper and slave input, on while se_l is low
* The keeper takes its input from mb, not from s, so it can't fight the slave's new state.
* Its data devices and the slave's never conduct to the shared clock device together, so the two share it.
xpmb mb m vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnmb mb m vss vss sg13_lv_nmos w=0.15u l=0.13u
xpcl pl se_l vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xps s m pl vdd sg13_lv_pmos w=0.15u l=0.13u
xns s m nl vss sg13_lv_nmos w=0.15u l=0.13u
xpk m mb pl vdd sg13_lv_pmos w=0.15u l=0.13u
xnk m mb nl vss sg13_lv_nmos w=0.15u l=0.13u
xncl nl seb_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave keeper, on while se_l is high
xpcs ps seb_l vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpsk s q ps vdd sg13_lv_pmos w=0.15u l=0.13u
xnsk s q ns vss sg13_lv_nmos w=0.15u l=0.13u
xncs ns se_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* output
xpo q s vdd vdd sg13_lv_pmos w=0.30u l=0.13u       ; drives the encoder input, about 2 fF
xno q s vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ml_latch
