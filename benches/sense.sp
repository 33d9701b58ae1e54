violetmatchline match-line sense
.include benches/sense_line.inc

.control
* latch input threshold: ML free again, feedback node forced up from ground
alter rforce_ml 1e15
alter rforce_fb 1
dc vforce_fb 0 1.32 50m
rusage time
wrdata latch.txt v(xdut.xrow.xsa.fb) v(match)
.endc
.end
