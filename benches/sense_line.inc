* one match line and its MLSA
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

* static sweeps of the same MLSA
* Each source reaches its node through 1e15 ohm, which the control section closes to 1 ohm for its sweep.
* The nodes go by their flattened names, so each sweep acts on the transient's own devices and mismatch.
* The ML sweep starts 0.2 V under ground, because with its ML at ground and SE high the MLSA is bistable and
* the operating point settled on the tripped state at fs. Well under ground the input holds sns low alone.
vforce_ml force_ml 0 0
rforce_ml force_ml xdut.xrow.ml0 1e15
vforce_fb force_fb 0 0
rforce_fb force_fb xdut.xrow.xsa.fb 1e15
vhold_se hold_se 0 {vdd}
rhold_se hold_se se 1e15

.option method=gear reltol=1e-4
* a match, then a far-end one-bit miss, to 0.3 ns past the miss's strobe
* The step is left free up to 50 ps, because the idle stretches of a sample cost more at 20 ps than its edges.
.tran 20p {tclk+tse_fall+0.3n} 0 50p
.control
save v(se) v(match) v(vddml) v(xdut.seb_l) v(xdut.xrow.ml0) v(xdut.xrow.ml15) v(xdut.xrow.xsa.sns) v(xdut.xrow.xsa.fb) i(vvddml)
* log the running total of analysis time after each analysis, which times the static sweep
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(se) v(match) v(vddml) v(xdut.seb_l) v(xdut.xrow.ml0) v(xdut.xrow.ml15) v(xdut.xrow.xsa.sns) v(xdut.xrow.xsa.fb) i(vvddml)

* static trip: SE held high, ML forced up through ground
alter rhold_se 1
alter rforce_ml 1
dc vforce_ml -0.2 0.3 5m
rusage time
wrdata static.txt v(xdut.xrow.ml0) v(xdut.xrow.xsa.fb)
.endc
