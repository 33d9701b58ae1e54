* follow_latch: match output latch of the MLSA
* q follows the complement of d while se_l is high and holds it while se_l is low.
.subckt follow_latch d se_l seb_l q vdd vss

* clocked input inverter, on while SE is high
* The clock devices sit at q, so d moving while the latch is closed doesn't couple into q.
xpd pd d vdd vdd sg13_lv_pmos w=0.30u l=0.13u       ; sets a match, which must pass the keeper's trip before seb_l rises
xpc q seb_l pd vdd sg13_lv_pmos w=0.30u l=0.13u
xnc q se_l nd vss sg13_lv_nmos w=0.15u l=0.13u      ; clears a line that matched before, at the SE rise
xnd nd d vss vss sg13_lv_nmos w=0.15u l=0.13u

* keeper, a clocked inverter on while SE is low
* A weak unclocked keeper can't be used: the kit's long NMOS has a low threshold and held q near 0.4 V
* against the input at slow.
xpi qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
xpkd pk qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpkc q se_l pk vdd sg13_lv_pmos w=0.15u l=0.13u
xnkc q seb_l nk vss sg13_lv_nmos w=0.15u l=0.13u
xnkd nk qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends follow_latch
