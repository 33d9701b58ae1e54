violetmatchline match-line energy
.include benches/timing.inc
.include levels/rows.sp
.include levels/tcam_row.sp
.include levels/search_slice.sp
.include benches/stimulus/search.inc
.param tstrobe={tse_fall}
.param twritten={1*twrite}

* supplies
vvddm vddm 0 {vdd}
vvddx vddx 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddc vddc 0 {vdd}

xdut se vddm vddx vddb vddse vdds vddc 0
+ kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11 bla12 bla13 bla14 bla15
+ blab0 blab1 blab2 blab3 blab4 blab5 blab6 blab7 blab8 blab9 blab10 blab11 blab12 blab13 blab14 blab15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ blbb0 blbb1 blbb2 blbb3 blbb4 blbb5 blbb6 blbb7 blbb8 blbb9 blbb10 blbb11 blbb12 blbb13 blbb14 blbb15
+ wlinm wlinx matchm matchx search_slice
cnextm matchm 0 {cnext}
cnextx matchx 0 {cnext}

.option method=gear reltol=1e-4
.tran 50p {twritten+2*tclk+0.1n}
.control
save v(se) v(matchm) v(matchx) v(vddm) i(vvddm) i(vvddx) i(vvddb) i(vvddse)
run
set wr_singlescale
set wr_vecnames
wrdata energy.txt v(se) v(matchm) v(matchx) v(vddm) i(vvddm) i(vvddx) i(vvddb) i(vvddse)
.endc
.end
