violetmatchline idle cell leakage
.include benches/timing.inc

* supplies
vvddc vddc 0 {vdd}
vvddw vddw 0 {vdd}
vvdds vdds 0 {vdd}
vvddml vddml 0 {vdd}
vvddb vddb 0 {vdd}

* idle controls: WE, wordline, keys and SE low
vidle idle_src 0 0
ridle idle_src idle {rsource}
xbias vbias vref vddb 0 ml_bias
.nodeset v(vbias)={vdd-0.55} v(vref)=0.65
xwd idle wl vddw 0 wl_driver

* one cell for each stored value, each with its own vss pin
.subckt leak_site wl idle vbias cellvss vddc vddw vdds vddml
xbda idle idle bla blab vddw 0 bl_driver
xbdb idle idle blb blbb vddw 0 bl_driver
xsd idle sl vdds 0 sl_driver
xsdb idle slb vdds 0 sl_driver
xpre ml vddml vddml vbias vddml 0 ml_precharge
xcell wl bla blab blb blbb sl slb ml vddc cellvss tcam_cell
.ends leak_site
xs0 wl idle vbias vss0 vddc vddw vdds vddml leak_site
xs1 wl idle vbias vss1 vddc vddw vdds vddml leak_site
xsx wl idle vbias vssx vddc vddw vdds vddml leak_site
vvss0 vss0 0 0
vvss1 vss1 0 0
vvssx vssx 0 0

* stored 0, 1 and X
.ic v(xs0.xcell.qa)={vdd} v(xs0.xcell.qab)=0 v(xs0.xcell.qb)=0 v(xs0.xcell.qbb)={vdd}
.ic v(xs1.xcell.qa)=0 v(xs1.xcell.qab)={vdd} v(xs1.xcell.qb)={vdd} v(xs1.xcell.qbb)=0
.ic v(xsx.xcell.qa)=0 v(xsx.xcell.qab)={vdd} v(xsx.xcell.qb)=0 v(xsx.xcell.qbb)={vdd}

.option method=gear reltol=1e-4
.tran 50p 4n
.control
save i(vvss0) i(vvss1) i(vvssx) v(xs0.xcell.qa) v(xs1.xcell.qb) v(xsx.xcell.qab)
run
set wr_singlescale
set wr_vecnames
wrdata leakage.txt i(vvss0) i(vvss1) i(vvssx) v(xs0.xcell.qa) v(xs1.xcell.qb) v(xsx.xcell.qab)
.endc
.end
