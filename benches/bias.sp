violetmatchline bias with its row loads
.include benches/timing.inc

* supplies
* VDDB ramps up, so the loop comes up through its own start-up as in every other bench.
vvddb vddb 0 pwl(0 0 100n {vdd})
vvddml vddml 0 {vdd}
vvddse vddse 0 {vdd}

* sense enable raised once the bias has settled, so every row mirror conducts
vse se_src 0 pwl(0 0 1.5u 0 {1.5u+tedge} {vdd})
rse se_src se {rsource}
xsed se se_l seb_l rst_l vddse 0 se_driver

* bias and its column wires
xbias vbias vref vddb 0 ml_bias
cvbias vbias 0 7.2f
cvref vref 0 7.2f

* 16 rows of source and MLSA, their lines held below the onset
* The source and the MLSA of a row sit on separate held lines, so the unit current reads on its own.
vmlp mlp 0 0.1
vmls mls 0 0
xpre0 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre1 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre2 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre3 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre4 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre5 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre6 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre7 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre8 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre9 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre10 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre11 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre12 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre13 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre14 mlp seb_l rst_l vbias vddml 0 ml_precharge
xpre15 mlp seb_l rst_l vbias vddml 0 ml_precharge
xsa0 mls se_l seb_l rst_l vref vbias match0 vddml 0 mlsa
cmatch0 match0 0 {cnext}
xsa1 mls se_l seb_l rst_l vref vbias match1 vddml 0 mlsa
cmatch1 match1 0 {cnext}
xsa2 mls se_l seb_l rst_l vref vbias match2 vddml 0 mlsa
cmatch2 match2 0 {cnext}
xsa3 mls se_l seb_l rst_l vref vbias match3 vddml 0 mlsa
cmatch3 match3 0 {cnext}
xsa4 mls se_l seb_l rst_l vref vbias match4 vddml 0 mlsa
cmatch4 match4 0 {cnext}
xsa5 mls se_l seb_l rst_l vref vbias match5 vddml 0 mlsa
cmatch5 match5 0 {cnext}
xsa6 mls se_l seb_l rst_l vref vbias match6 vddml 0 mlsa
cmatch6 match6 0 {cnext}
xsa7 mls se_l seb_l rst_l vref vbias match7 vddml 0 mlsa
cmatch7 match7 0 {cnext}
xsa8 mls se_l seb_l rst_l vref vbias match8 vddml 0 mlsa
cmatch8 match8 0 {cnext}
xsa9 mls se_l seb_l rst_l vref vbias match9 vddml 0 mlsa
cmatch9 match9 0 {cnext}
xsa10 mls se_l seb_l rst_l vref vbias match10 vddml 0 mlsa
cmatch10 match10 0 {cnext}
xsa11 mls se_l seb_l rst_l vref vbias match11 vddml 0 mlsa
cmatch11 match11 0 {cnext}
xsa12 mls se_l seb_l rst_l vref vbias match12 vddml 0 mlsa
cmatch12 match12 0 {cnext}
xsa13 mls se_l seb_l rst_l vref vbias match13 vddml 0 mlsa
cmatch13 match13 0 {cnext}
xsa14 mls se_l seb_l rst_l vref vbias match14 vddml 0 mlsa
cmatch14 match14 0 {cnext}
xsa15 mls se_l seb_l rst_l vref vbias match15 vddml 0 mlsa
cmatch15 match15 0 {cnext}

.option method=gear reltol=1e-4
.tran 1n 2.5u
.control
save v(vddb) v(vbias) v(vref) v(xbias.kickb) i(vmlp) i(vmls) @n.xbias.xpd.nsg13_lv_pmos[vds] @n.xbias.xpd.nsg13_lv_pmos[vdss] @n.xbias.xpm.nsg13_lv_pmos[vds] @n.xbias.xpm.nsg13_lv_pmos[vdss] @n.xbias.xnv.nsg13_lv_nmos[vds] @n.xbias.xnv.nsg13_lv_nmos[vdss] @n.xbias.xnf.nsg13_lv_nmos[vds] @n.xbias.xnf.nsg13_lv_nmos[vdss]
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(vddb) v(vbias) v(vref) v(xbias.kickb) i(vmlp) i(vmls) @n.xbias.xpd.nsg13_lv_pmos[vds] @n.xbias.xpd.nsg13_lv_pmos[vdss] @n.xbias.xpm.nsg13_lv_pmos[vds] @n.xbias.xpm.nsg13_lv_pmos[vdss] @n.xbias.xnv.nsg13_lv_nmos[vds] @n.xbias.xnv.nsg13_lv_nmos[vdss] @n.xbias.xnf.nsg13_lv_nmos[vds] @n.xbias.xnf.nsg13_lv_nmos[vdss]
.endc
.end
