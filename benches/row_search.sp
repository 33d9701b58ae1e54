violetmatchline drawn row, write and search
.include benches/timing.inc

* fixtures around the drawn row, kept schematic
.include circuits/ml_bias.sp
.include circuits/se_driver.sp
.include circuits/sl_driver.sp
.include circuits/bl_driver.sp
.include circuits/wl_driver.sp
.include levels/row_bench.sp
.include benches/stimulus/row_search.inc

* supplies
vvddml vddml 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddw vddw 0 {vdd}
vvddc vddc 0 {vdd}

xdut se we vddml vddb vddse vdds vddw vddc 0
+ kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ wlin match row_bench
cnext match 0 {cnext}

.option method=gear reltol=1e-4
.tran 20p {twrite+3*tclk}
.control
save v(se) v(match) v(xdut.sl15) v(xdut.ml) v(xdut.se_l) v(xdut.seb_l)
run
set wr_singlescale
set wr_vecnames
wrdata row_search.txt v(se) v(match) v(xdut.sl15) v(xdut.ml) v(xdut.se_l) v(xdut.seb_l)
.endc
.end
