violetmatchline match-line sense
.include benches/timing.inc
.include levels/rows.sp
.include levels/sense_slice.sp
.include benches/stimulus/sense.inc

* supplies
vvddml vddml 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddc vddc 0 {vdd}

xdut se vddml vddb vddse vdds vddc 0 kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15 match sense_slice
cnext match 0 {cnext}

.option method=gear reltol=1e-4
.tran 20p {3*tclk}
.control
save v(se) v(match) v(vddml) v(xdut.xrow.ml0) v(xdut.xrow.ml15) v(xdut.xrow.xsa.sns) v(xdut.xrow.xsa.fb) v(xdut.xbias.von) i(vvddml)
run
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(se) v(match) v(vddml) v(xdut.xrow.ml0) v(xdut.xrow.ml15) v(xdut.xrow.xsa.sns) v(xdut.xrow.xsa.fb) v(xdut.xbias.von) i(vvddml)
.endc
.end
