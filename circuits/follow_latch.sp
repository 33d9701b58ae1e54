* follow_latch: match output latch of the MLSA
* q follows the complement of d while se_l is high and holds it while se_l is low.
.subckt follow_latch d se_l seb_l q vdd vss

* clocked input inverter, on while SE is high
* The clock devices sit at the storage node s, so d moving while the latch is closed doesn't couple into s.
xpd pd d vdd vdd sg13_lv_pmos w=0.45u l=0.13u       ; sets a match; at slow it conducts only once d is under 0.5 V
xpc s seb_l pd vdd sg13_lv_pmos w=0.45u l=0.13u
xnc s se_l nd vss sg13_lv_nmos w=0.15u l=0.13u      ; clears a line that matched before, at the SE rise
xnd nd d vss vss sg13_lv_nmos w=0.15u l=0.13u

* forward inverter
* Skewed low, so a rising s (a match) turns it over early.
xpf sb s vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnf sb s vss vss sg13_lv_nmos w=0.30u l=0.13u

* keeper, a clocked inverter on while SE is low
* A weak unclocked keeper can't be used: the kit's long NMOS has a low threshold and held the node near
* 0.4 V against the input at slow.
xpkd pk sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpkc s se_l pk vdd sg13_lv_pmos w=0.15u l=0.13u
xnkc s seb_l nk vss sg13_lv_nmos w=0.15u l=0.13u
xnkd nk sb vss vss sg13_lv_nmos w=0.15u l=0.13u

* output inverter
* It carries the 2 fF of the next stage, so s stays light. A match raises q, hence the wide PMOS.
xpo q sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xno q sb vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends follow_latch
