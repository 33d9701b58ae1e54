* violetmatchline bench timing
.param tclk=4n
* SE rises once the search lines have settled: at slow they pass 90% 0.26 ns after the clock and
* seb_l, one stage after SE, falls 0.29 ns after it and releases the ML (row_search, extracted row).
.param tse_rise=0.15n
* The strobe falls 1.8 ns after the clock, 0.35 ns after the slow corner's earliest correct strobe
* (1.45 ns on the schematic with the drawn row's wire), which the 1.7 ns of the plan left 0.25 ns short of
* the 0.3 ns margin. A missing line draws its charging current 0.1 ns longer for it.
.param tse_fall=1.8n
.param tedge=60p
.param twrite=2n
.param twl_rise=0.4n
.param twl_fall=1.6n
.param rsource=500
.param cnext=2f
* The encoder's search input is held this long past the clock edge that registers it.
.param tsearch_hold=0.3n
* The macro run ends this long after the idle cycle's clock edge, so that capture can be read.
.param ttail=0.4n
