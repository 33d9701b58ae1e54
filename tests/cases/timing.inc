* bench timing that the known answers of the tests are worked out for
.param tclk=4n
.param tse_rise=0.15n
.param tse_fall=1.7n
.param tedge=60p
.param twrite=2n
.param twl_rise=0.4n
.param twl_fall=1.6n
.param rsource=500
.param cnext=2f
.param tsearch_hold=0.3n
.param ttail=0.4n
