* mlsa: active-feedback match-line sense amplifier
.subckt mlsa ml se_l seb_l rst_l vref vbias match vdd vss
* Junctions are the drawn row's, set with pre_layout=0 from its extraction by scripts/drawn_junctions.py.

* referenced input
* The common-gate input passes the load current into the ML while the ML is below the onset. Above it the
* input can't, so the sense node rises. The onset is set by the replica in ml_bias, not by a raw threshold.
xni sns vref ml vss sg13_lv_nmos w=0.45u l=0.25u ng=3 ad=0.1733p pd=2.31u as=0.2182p ps=2.91u pre_layout=0 ; three fingers of the replica's size at 1/4.3 of its current density, sigma(VT) 12 mV
xpl ld  vbias vdd vdd sg13_lv_pmos w=3.12u l=0.50u ng=6 ad=0.5928p pd=5.4u as=0.6668p ps=6.265u pre_layout=0 ; six bias units, fingers 4% wide of the unit for its lower VDS
* release kick
* The gate capacitor holds charge on ld at VDD while SE is low, and the release dumps it through sns and
* the input into the ML. Its swing on ld is 0.27 V at slow and 0.65 V at fast, so it is sized on fast, with
* the drawn wire on ld counted, because that wire parks as much charge as the capacitor.
xkick vss ld vss vss sg13_lv_nmos w=0.15u l=0.30u pre_layout=0 ; smallest gate; at 0.50 and 0.30 um a missing line tripped in a fast mismatch sample
xpls sns seb_l ld vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.05775p pd=0.77u as=0.1027p ps=1.37u pre_layout=0 ; load switch, saturated while sensing, so ld's capacitance stays off sns

* sense node reset
* The stack holds sns low while SE is low but lets go as soon as seb_l falls, without waiting for rst_l.
xnrs sns rst_l rs vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05775p pd=0.77u as=0.03525p ps=0.62u pre_layout=0
xnre rs seb_l vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.03525p pd=0.62u as=0.06412p ps=0.77u pre_layout=0

* feedback
xpi fb sns vdd vdd sg13_lv_pmos w=0.15u l=0.25u ad=0.1027p pd=1.37u as=0.09477p ps=0.945u pre_layout=0 ; weak pull-up lowers the trip point toward the NMOS threshold
xni2 fb sns vss vss sg13_lv_nmos w=0.30u l=0.25u ad=0.1305p pd=1.47u as=0.06412p ps=0.77u pre_layout=0
xpfs fs seb_l vdd vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.1155p pd=1.37u as=0.1155p ps=1.37u pre_layout=0 ; ends the feedback at the strobe, small because seb_l is the costliest phase
xpf fd fb fs vdd sg13_lv_pmos w=0.30u l=0.13u ad=0.1395p pd=1.53u as=0.06412p ps=0.77u pre_layout=0 ; feedback source, about 20 uA at slow by the kit's on-current figures
xnfc fd vdd ml vss sg13_lv_nmos w=0.30u l=0.13u ad=0.1155p pd=1.37u as=0.1155p ps=1.37u pre_layout=0 ; clamp, stops a matched ML well under the rail

* regeneration
* xpr draws from fs, so it is cut off with the feedback at the strobe and the reset stack can pull sns down.
xpr sns fb fs vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.05775p pd=0.77u as=0.06412p ps=0.77u pre_layout=0 ; narrow, as its drain loads sns

* output latch
xlat fb se_l seb_l match vdd vss follow_latch
.ends mlsa
