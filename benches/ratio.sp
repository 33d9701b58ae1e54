violetmatchline energy against a precharge-high match line
.include benches/timing.inc
.include levels/rows.sp
.include levels/pair_slice.sp
.include levels/ref_slice.sp
.include benches/stimulus/ratio.inc

* supplies
vvddm vddm 0 {vdd}
vvddx vddx 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddc vddc 0 {vdd}
vvddrm vddrm 0 {vdd}
vvddrx vddrx 0 {vdd}
vvddrs vddrs 0 {vdd}
vvddrse vddrse 0 {vdd}

* active-feedback rows
xdut se vddm vddx vddb vddse vdds vddc 0 kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15 matchm matchx pair_slice
cnextm matchm 0 {cnext}
cnextx matchx 0 {cnext}

* reference rows, search lines low while SE is low
xref se vddrm vddrx vddrse vddrs vddc 0 rkp0 rkp1 rkp2 rkp3 rkp4 rkp5 rkp6 rkp7 rkp8 rkp9 rkp10 rkp11 rkp12 rkp13 rkp14 rkp15
+ rkn0 rkn1 rkn2 rkn3 rkn4 rkn5 rkn6 rkn7 rkn8 rkn9 rkn10 rkn11 rkn12 rkn13 rkn14 rkn15 rmatchm rmatchx ref_slice
cnextrm rmatchm 0 {cnext}
cnextrx rmatchx 0 {cnext}

.option method=gear reltol=1e-4
.tran 50p {2*tclk+0.1n}
.control
save v(se) v(matchm) v(matchx) v(rmatchm) v(rmatchx) v(vddm) i(vvddm) i(vvddx) i(vvddb) i(vvddse) i(vvddrm) i(vvddrx) i(vvddrse)
save v(xref.xrowx.ml0)
run
set wr_singlescale
set wr_vecnames
wrdata ratio.txt v(se) v(matchm) v(matchx) v(rmatchm) v(rmatchx) v(vddm) v(xref.xrowx.ml0) i(vvddm) i(vvddx) i(vvddb) i(vvddse) i(vvddrm) i(vvddrx) i(vvddrse)
.endc
.end
