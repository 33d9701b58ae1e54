* follow_latch: match output latch of the MLSA
* q follows the complement of d while se_l is high and holds it while se_l is low.
.subckt follow_latch d se_l seb_l q vdd vss

* clocked input inverter
* The clock devices sit at q, so d moving while the latch is closed doesn't couple into q.
xpd pd d vdd vdd sg13_lv_pmos w=0.30u l=0.13u       ; sets a match, q must pass the keeper's trip before seb_l rises
xpc q seb_l pd vdd sg13_lv_pmos w=0.30u l=0.13u
xnc q se_l nd vss sg13_lv_nmos w=0.15u l=0.13u      ; clears a line that matched before, at the SE rise
xnd nd d vss vss sg13_lv_nmos w=0.15u l=0.13u

* keeper
* Unclocked and weak, so it holds q with SE low and the input inverter overrides it while SE is high.
xpi qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xni qb q vss vss sg13_lv_nmos w=0.15u l=0.13u
xpk q qb vdd vdd sg13_lv_pmos w=0.15u l=0.50u
xnk q qb vss vss sg13_lv_nmos w=0.15u l=1.00u       ; long, it fights a rising q for the whole match edge
.ends follow_latch
