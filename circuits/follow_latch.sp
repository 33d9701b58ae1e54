* follow_latch: match output latch of the MLSA
* q follows the complement of d while se_l is high and holds it while se_l is low.
.subckt follow_latch d se_l seb_l q vdd vss
* Junctions are the drawn row's, set with pre_layout=0 from its extraction by scripts/drawn_junctions.py.

* clocked input inverter, on while SE is high
* The clock devices sit at the rails, so the node between each pair is held at its rail while the latch
* is open. With the clock PMOS at s, that node floated while d was high, seb_l's fall coupled it to -0.3 V
* on the drawn row, and a match then reached s only after d had lifted it back, too late at slow.
xpd s d pc vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.093p pd=0.92u as=0.1057p ps=0.92u pre_layout=0 ; sets a match; at slow it conducts only once d is under 0.5 V
xpc pc seb_l vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.1057p pd=0.92u as=0.174p ps=1.28u pre_layout=0
xnc nc se_l vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.03525p pd=0.62u as=0.06412p ps=0.77u pre_layout=0 ; clears a line that matched before, at the SE rise
xnd s d nc vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05775p pd=0.77u as=0.03525p ps=0.62u pre_layout=0

* forward inverter
* Skewed low, so a rising s (a match) turns it over early.
xpf sb s vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.1118p pd=1.49u as=0.174p ps=1.28u pre_layout=0
xnf sb s vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.1335p pd=1.49u as=0.06412p ps=0.77u pre_layout=0

* keeper, a clocked inverter on while SE is low
* A weak unclocked keeper can't be used: the kit's long NMOS has a low threshold and held the node near
* 0.4 V against the input at slow.
xpkd pk sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.03525p pd=0.62u as=0.093p ps=0.92u pre_layout=0
xpkc s se_l pk vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.093p pd=0.92u as=0.03525p ps=0.62u pre_layout=0
xnkc s seb_l nk vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05775p pd=0.77u as=0.01725p ps=0.38u pre_layout=0
xnkd nk sb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.01725p pd=0.38u as=0.06412p ps=0.77u pre_layout=0

* output inverter
* It carries the 2 fF of the next stage, so s stays light. A match raises q, hence the wide PMOS.
xpo q sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.1732p pd=1.67u as=0.093p ps=0.92u pre_layout=0
xno q sb vss vss sg13_lv_nmos w=0.30u l=0.13u ad=0.1155p pd=1.37u as=0.06412p ps=0.77u pre_layout=0
.ends follow_latch
