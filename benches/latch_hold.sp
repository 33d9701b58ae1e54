violetmatchline match output held with SE low
.include benches/timing.inc
.include levels/rows.sp
.include levels/pair_slice.sp
.param thold=1u
.include benches/stimulus/latch_hold.inc

* supplies
vvddm vddm 0 {vdd}
vvddx vddx 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddc vddc 0 {vdd}

xdut se vddm vddx vddb vddse vdds vddc 0 kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15 matchm matchx pair_slice
cnextm matchm 0 {cnext}
cnextx matchx 0 {cnext}

.option method=gear reltol=1e-4
* let the step grow to 1 ns while nothing switches, which cuts the run about tenfold
.tran 50p {2*tclk+thold} 0 1n
.control
save v(se) v(matchm) v(matchx) v(xdut.se_l) v(xdut.seb_l) v(xdut.rst_l)
run
set wr_singlescale
set wr_vecnames
wrdata latch_hold.txt v(se) v(matchm) v(matchx) v(xdut.se_l) v(xdut.seb_l) v(xdut.rst_l)
.endc
.end
