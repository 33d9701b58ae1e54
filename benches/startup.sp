violetmatchline bias start-up and all-match kick
.include benches/timing.inc
.include levels/rows.sp

.param tkick=3u

* supplies
* Each bias copy starts from its own supply ramp, from 0 V in 1 us and in 10 ns. The row supplies come
* up in 10 ns too, so the run starts from an all-zero operating point.
vvddbs vddbs 0 pwl(0 0 1u {vdd})
vvddbf vddbf 0 pwl(0 0 10n {vdd})
vvddml vddml 0 pwl(0 0 10n {vdd})
vvddse vddse 0 pwl(0 0 10n {vdd})
vvddc vddc 0 pwl(0 0 10n {vdd})

* one search with every key bit masked, after both copies have settled
vse se_src 0 pwl(0 0 {tkick+tse_rise-tedge/2} 0 {tkick+tse_rise+tedge/2} {vdd}
+ {tkick+tse_fall-tedge/2} {vdd} {tkick+tse_fall+tedge/2} 0)
rse se_src se {rsource}
vidle idle_src 0 0
ridle idle_src idle {rsource}

* bitlines idle high
rbl blhigh vddc 10

* bias copy on the 1 us ramp, with its own SE driver and 16 rows
xbiass vbiass vrefs vddbs 0 ml_bias
xseds se se_ls seb_ls rst_ls vddse 0 se_driver
cse_ls se_ls 0 12.8f
cseb_ls seb_ls 0 12.8f
crst_ls rst_ls 0 12.8f
* a source held on, whose line sits at 0.1 V, reads the unit current
vprobes probes 0 0.1
xprobes probes idle idle vbiass vddml 0 ml_precharge
xrows0 idle se_ls seb_ls rst_ls vbiass vrefs matchs0 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs0 matchs0 0 {cnext}
xrows1 idle se_ls seb_ls rst_ls vbiass vrefs matchs1 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs1 matchs1 0 {cnext}
xrows2 idle se_ls seb_ls rst_ls vbiass vrefs matchs2 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs2 matchs2 0 {cnext}
xrows3 idle se_ls seb_ls rst_ls vbiass vrefs matchs3 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs3 matchs3 0 {cnext}
xrows4 idle se_ls seb_ls rst_ls vbiass vrefs matchs4 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs4 matchs4 0 {cnext}
xrows5 idle se_ls seb_ls rst_ls vbiass vrefs matchs5 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs5 matchs5 0 {cnext}
xrows6 idle se_ls seb_ls rst_ls vbiass vrefs matchs6 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs6 matchs6 0 {cnext}
xrows7 idle se_ls seb_ls rst_ls vbiass vrefs matchs7 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs7 matchs7 0 {cnext}
xrows8 idle se_ls seb_ls rst_ls vbiass vrefs matchs8 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs8 matchs8 0 {cnext}
xrows9 idle se_ls seb_ls rst_ls vbiass vrefs matchs9 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs9 matchs9 0 {cnext}
xrows10 idle se_ls seb_ls rst_ls vbiass vrefs matchs10 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs10 matchs10 0 {cnext}
xrows11 idle se_ls seb_ls rst_ls vbiass vrefs matchs11 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs11 matchs11 0 {cnext}
xrows12 idle se_ls seb_ls rst_ls vbiass vrefs matchs12 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs12 matchs12 0 {cnext}
xrows13 idle se_ls seb_ls rst_ls vbiass vrefs matchs13 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs13 matchs13 0 {cnext}
xrows14 idle se_ls seb_ls rst_ls vbiass vrefs matchs14 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs14 matchs14 0 {cnext}
xrows15 idle se_ls seb_ls rst_ls vbiass vrefs matchs15 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchs15 matchs15 0 {cnext}

* bias copy on the 10 ns ramp, with its own SE driver and 16 rows
xbiasf vbiasf vreff vddbf 0 ml_bias
xsedf se se_lf seb_lf rst_lf vddse 0 se_driver
cse_lf se_lf 0 12.8f
cseb_lf seb_lf 0 12.8f
crst_lf rst_lf 0 12.8f
* a source held on, whose line sits at 0.1 V, reads the unit current
vprobef probef 0 0.1
xprobef probef idle idle vbiasf vddml 0 ml_precharge
xrowf0 idle se_lf seb_lf rst_lf vbiasf vreff matchf0 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf0 matchf0 0 {cnext}
xrowf1 idle se_lf seb_lf rst_lf vbiasf vreff matchf1 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf1 matchf1 0 {cnext}
xrowf2 idle se_lf seb_lf rst_lf vbiasf vreff matchf2 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf2 matchf2 0 {cnext}
xrowf3 idle se_lf seb_lf rst_lf vbiasf vreff matchf3 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf3 matchf3 0 {cnext}
xrowf4 idle se_lf seb_lf rst_lf vbiasf vreff matchf4 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf4 matchf4 0 {cnext}
xrowf5 idle se_lf seb_lf rst_lf vbiasf vreff matchf5 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf5 matchf5 0 {cnext}
xrowf6 idle se_lf seb_lf rst_lf vbiasf vreff matchf6 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf6 matchf6 0 {cnext}
xrowf7 idle se_lf seb_lf rst_lf vbiasf vreff matchf7 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf7 matchf7 0 {cnext}
xrowf8 idle se_lf seb_lf rst_lf vbiasf vreff matchf8 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf8 matchf8 0 {cnext}
xrowf9 idle se_lf seb_lf rst_lf vbiasf vreff matchf9 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf9 matchf9 0 {cnext}
xrowf10 idle se_lf seb_lf rst_lf vbiasf vreff matchf10 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf10 matchf10 0 {cnext}
xrowf11 idle se_lf seb_lf rst_lf vbiasf vreff matchf11 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf11 matchf11 0 {cnext}
xrowf12 idle se_lf seb_lf rst_lf vbiasf vreff matchf12 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf12 matchf12 0 {cnext}
xrowf13 idle se_lf seb_lf rst_lf vbiasf vreff matchf13 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf13 matchf13 0 {cnext}
xrowf14 idle se_lf seb_lf rst_lf vbiasf vreff matchf14 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf14 matchf14 0 {cnext}
xrowf15 idle se_lf seb_lf rst_lf vbiasf vreff matchf15 vddml vddc 0 idle idle blhigh blhigh blhigh blhigh load_row
cmatchf15 matchf15 0 {cnext}

.option method=gear reltol=1e-4
.tran 1n {tkick+2*tclk}
.control
save v(se) v(vbiass) v(vrefs) v(xbiass.kickb) i(vprobes) v(xrows0.ml) v(xrows1.ml) v(xrows2.ml) v(xrows3.ml) v(xrows4.ml) v(xrows5.ml) v(xrows6.ml) v(xrows7.ml) v(xrows8.ml) v(xrows9.ml) v(xrows10.ml) v(xrows11.ml) v(xrows12.ml) v(xrows13.ml) v(xrows14.ml) v(xrows15.ml) v(vbiasf) v(vreff) v(xbiasf.kickb) i(vprobef) v(xrowf0.ml) v(xrowf1.ml) v(xrowf2.ml) v(xrowf3.ml) v(xrowf4.ml) v(xrowf5.ml) v(xrowf6.ml) v(xrowf7.ml) v(xrowf8.ml) v(xrowf9.ml) v(xrowf10.ml) v(xrowf11.ml) v(xrowf12.ml) v(xrowf13.ml) v(xrowf14.ml) v(xrowf15.ml)
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(se) v(vbiass) v(vrefs) v(xbiass.kickb) i(vprobes) v(xrows0.ml) v(xrows1.ml) v(xrows2.ml) v(xrows3.ml) v(xrows4.ml) v(xrows5.ml) v(xrows6.ml) v(xrows7.ml) v(xrows8.ml) v(xrows9.ml) v(xrows10.ml) v(xrows11.ml) v(xrows12.ml) v(xrows13.ml) v(xrows14.ml) v(xrows15.ml) v(vbiasf) v(vreff) v(xbiasf.kickb) i(vprobef) v(xrowf0.ml) v(xrowf1.ml) v(xrowf2.ml) v(xrowf3.ml) v(xrowf4.ml) v(xrowf5.ml) v(xrowf6.ml) v(xrowf7.ml) v(xrowf8.ml) v(xrowf9.ml) v(xrowf10.ml) v(xrowf11.ml) v(xrowf12.ml) v(xrowf13.ml) v(xrowf14.ml) v(xrowf15.ml)
.endc
.end
