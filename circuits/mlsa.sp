* mlsa: active-feedback match-line sense amplifier
.subckt mlsa ml se_l seb_l rst_l vref vbias match vdd vss

* referenced input
* The common-gate input passes the load current into the ML while the ML is below VON. Above VON it can't,
* so the sense node rises. The onset is set by the replica in ml_bias, not by a raw threshold.
xni sns vref ml vss sg13_lv_nmos w=0.45u l=0.25u ng=3   ; three fingers of the replica at its current density, sigma(VT) 12 mV
xpl ld  vbias vdd vdd sg13_lv_pmos w=3.12u l=0.50u ng=6 ; six bias units, fingers 4% wide of the unit for its lower VDS
* release kick
* The gate capacitor holds charge on ld at VDD while SE is low, and the release dumps it through sns and
* the input into the ML. Its swing on ld is 0.27 V at slow and 0.65 V at fast, so it is sized on fast, where
* twice this size pulled a missing line's fb down to 0.97 V.
xkick vss ld vss vss sg13_lv_nmos w=0.50u l=0.30u      ; 0.15 um2 of gate, inverted over the whole swing
xpls sns seb_l ld vdd sg13_lv_pmos w=0.15u l=0.13u     ; load switch, saturated while sensing, so ld's capacitance stays off sns

* sense node reset
* The stack holds sns low while SE is low but lets go as soon as seb_l falls, without waiting for rst_l.
xnrs sns rst_l rs vss sg13_lv_nmos w=0.15u l=0.13u
xnre rs seb_l vss vss sg13_lv_nmos w=0.15u l=0.13u

* feedback
xpi fb sns vdd vdd sg13_lv_pmos w=0.15u l=0.25u        ; weak pull-up lowers the trip point toward the NMOS threshold
xni2 fb sns vss vss sg13_lv_nmos w=0.30u l=0.25u
xpfs fs seb_l vdd vdd sg13_lv_pmos w=0.30u l=0.13u     ; ends the feedback at the strobe, small because seb_l is the costliest phase
xpf fd fb fs vdd sg13_lv_pmos w=0.30u l=0.13u          ; feedback source, about 20 uA at slow by the kit's on-current figures
xnfc fd vdd ml vss sg13_lv_nmos w=0.30u l=0.13u        ; clamp, stops a matched ML well under the rail

* regeneration
* xpr draws from fs, so it is cut off with the feedback at the strobe and the reset stack can pull sns down.
xpr sns fb fs vdd sg13_lv_pmos w=0.15u l=0.13u        ; narrow, as its drain loads sns

* output latch
xlat fb se_l seb_l match vdd vss follow_latch
.ends mlsa
