violetmatchline match-line sense over mismatch
.include benches/sense_line.inc
.end
