violetmatchline SE phase load of one row
.include benches/timing.inc
.include levels/rows.sp
.param trst=0.2n

* supplies
vvddml vddml 0 {vdd}
vvddb vddb 0 {vdd}
vvdds vdds 0 {vdd}
vvddc vddc 0 {vdd}

* bias
xbias vbias vref vddb 0 ml_bias
.nodeset v(vbias)={vdd-0.55} v(vref)=0.65

* key bit 1 on column 0, bitlines idle high
xsd vdds sl vdds 0 sl_driver
xsdb 0 slb vdds 0 sl_driver
xwd 0 wl vddc 0 wl_driver
rbla bla vddc 10
rblab blab vddc 10
rblb blb vddc 10
rblbb blbb vddc 10

* SE phases, each row on its own sources
.param p1={tse_rise} p2={tse_fall} p3={tclk+tse_rise} p4={tclk+tse_fall}
.param r2={tse_fall+trst} r4={tclk+tse_fall+trst}
vse_lm se_lm 0 pwl(0 0 {p1} 0 {p1+tedge} {vdd} {p2} {vdd} {p2+tedge} 0 {p3} 0 {p3+tedge} {vdd} {p4} {vdd} {p4+tedge} 0)
vseb_lm seb_lm 0 pwl(0 {vdd} {p1} {vdd} {p1+tedge} 0 {p2} 0 {p2+tedge} {vdd} {p3} {vdd} {p3+tedge} 0 {p4} 0 {p4+tedge} {vdd})
vrst_lm rst_lm 0 pwl(0 {vdd} {p1} {vdd} {p1+tedge} 0 {r2} 0 {r2+tedge} {vdd} {p3} {vdd} {p3+tedge} 0 {r4} 0 {r4+tedge} {vdd})
vse_lx se_lx 0 pwl(0 0 {p1} 0 {p1+tedge} {vdd} {p2} {vdd} {p2+tedge} 0 {p3} 0 {p3+tedge} {vdd} {p4} {vdd} {p4+tedge} 0)
vseb_lx seb_lx 0 pwl(0 {vdd} {p1} {vdd} {p1+tedge} 0 {p2} 0 {p2+tedge} {vdd} {p3} {vdd} {p3+tedge} 0 {p4} 0 {p4+tedge} {vdd})
vrst_lx rst_lx 0 pwl(0 {vdd} {p1} {vdd} {p1+tedge} 0 {r2} 0 {r2+tedge} {vdd} {p3} {vdd} {p3+tedge} 0 {r4} 0 {r4+tedge} {vdd})

* one matching and one missing absent row
.subckt phased se_src seb_src rst_src wl sl slb bla blab blb blbb vbias vref match vddml vddc
rse_l se_src se_l {rsource}
rseb_l seb_src seb_l {rsource}
rrst_l rst_src rst_l {rsource}
xrow wl se_l seb_l rst_l vbias vref match vddml vddc 0 sl slb bla blab blb blbb load_row
cnext match 0 {cnext}
.ends phased
xm se_lm seb_lm rst_lm wl sl slb bla blab blb blbb vbias vref matchm vddml vddc phased
xx se_lx seb_lx rst_lx wl sl slb bla blab blb blbb vbias vref matchx vddml vddc phased

* stored X matches, stored 0 misses key 1
.ic v(xm.xrow.xc0.qa)=0 v(xm.xrow.xc0.qab)={vdd} v(xm.xrow.xc0.qb)=0 v(xm.xrow.xc0.qbb)={vdd}
.ic v(xx.xrow.xc0.qa)={vdd} v(xx.xrow.xc0.qab)=0 v(xx.xrow.xc0.qb)=0 v(xx.xrow.xc0.qbb)={vdd}

.option method=gear reltol=1e-4
.tran 10p {2*tclk}
.control
save v(matchm) v(matchx) v(xm.se_l) v(xm.seb_l) v(xm.rst_l) i(vse_lm) i(vseb_lm) i(vrst_lm) i(vse_lx) i(vseb_lx) i(vrst_lx)
run
set wr_singlescale
set wr_vecnames
wrdata phase_load.txt v(matchm) v(matchx) v(xm.se_l) v(xm.seb_l) v(xm.rst_l) i(vse_lm) i(vseb_lm) i(vrst_lm) i(vse_lx) i(vseb_lx) i(vrst_lx)
.endc
.end
