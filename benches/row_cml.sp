violetmatchline match-line capacitance of the drawn and the schematic row
* A known current charges each idle ML with every source, stack and the MLSA input off.
.include benches/timing.inc
.param icharge=2u
.param tcharge=2n

* supplies and idle controls
vvdd vdd 0 {vdd}
vwl wl 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n 0)
vrst rst_l 0 pwl(0 {vdd} 1.8n {vdd} 1.9n 0)
vse se_l 0 0
vseb seb_l 0 {vdd}
vbias vbias 0 {vdd}
vref vref 0 0

* write a stored 0 into every cell, then search it with key 0
vsl0 sl0 0 0
vslb0 slb0 0 {vdd}
vbla0 bla0 0 {vdd}
vblab0 blab0 0 0
vblb0 blb0 0 0
vblbb0 blbb0 0 {vdd}
vsl1 sl1 0 0
vslb1 slb1 0 {vdd}
vbla1 bla1 0 {vdd}
vblab1 blab1 0 0
vblb1 blb1 0 0
vblbb1 blbb1 0 {vdd}
vsl2 sl2 0 0
vslb2 slb2 0 {vdd}
vbla2 bla2 0 {vdd}
vblab2 blab2 0 0
vblb2 blb2 0 0
vblbb2 blbb2 0 {vdd}
vsl3 sl3 0 0
vslb3 slb3 0 {vdd}
vbla3 bla3 0 {vdd}
vblab3 blab3 0 0
vblb3 blb3 0 0
vblbb3 blbb3 0 {vdd}
vsl4 sl4 0 0
vslb4 slb4 0 {vdd}
vbla4 bla4 0 {vdd}
vblab4 blab4 0 0
vblb4 blb4 0 0
vblbb4 blbb4 0 {vdd}
vsl5 sl5 0 0
vslb5 slb5 0 {vdd}
vbla5 bla5 0 {vdd}
vblab5 blab5 0 0
vblb5 blb5 0 0
vblbb5 blbb5 0 {vdd}
vsl6 sl6 0 0
vslb6 slb6 0 {vdd}
vbla6 bla6 0 {vdd}
vblab6 blab6 0 0
vblb6 blb6 0 0
vblbb6 blbb6 0 {vdd}
vsl7 sl7 0 0
vslb7 slb7 0 {vdd}
vbla7 bla7 0 {vdd}
vblab7 blab7 0 0
vblb7 blb7 0 0
vblbb7 blbb7 0 {vdd}
vsl8 sl8 0 0
vslb8 slb8 0 {vdd}
vbla8 bla8 0 {vdd}
vblab8 blab8 0 0
vblb8 blb8 0 0
vblbb8 blbb8 0 {vdd}
vsl9 sl9 0 0
vslb9 slb9 0 {vdd}
vbla9 bla9 0 {vdd}
vblab9 blab9 0 0
vblb9 blb9 0 0
vblbb9 blbb9 0 {vdd}
vsl10 sl10 0 0
vslb10 slb10 0 {vdd}
vbla10 bla10 0 {vdd}
vblab10 blab10 0 0
vblb10 blb10 0 0
vblbb10 blbb10 0 {vdd}
vsl11 sl11 0 0
vslb11 slb11 0 {vdd}
vbla11 bla11 0 {vdd}
vblab11 blab11 0 0
vblb11 blb11 0 0
vblbb11 blbb11 0 {vdd}
vsl12 sl12 0 0
vslb12 slb12 0 {vdd}
vbla12 bla12 0 {vdd}
vblab12 blab12 0 0
vblb12 blb12 0 0
vblbb12 blbb12 0 {vdd}
vsl13 sl13 0 0
vslb13 slb13 0 {vdd}
vbla13 bla13 0 {vdd}
vblab13 blab13 0 0
vblb13 blb13 0 0
vblbb13 blbb13 0 {vdd}
vsl14 sl14 0 0
vslb14 slb14 0 {vdd}
vbla14 bla14 0 {vdd}
vblab14 blab14 0 0
vblb14 blb14 0 0
vblbb14 blbb14 0 {vdd}
vsl15 sl15 0 0
vslb15 slb15 0 {vdd}
vbla15 bla15 0 {vdd}
vblab15 blab15 0 0
vblb15 blb15 0 0
vblbb15 blbb15 0 {vdd}

* drawn row, from its extraction
xdrawn wl se_l seb_l rst_l vbias vref ml match vdd vdd 0
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11 bla12 bla13 bla14 bla15 blab0 blab1 blab2 blab3 blab4 blab5 blab6 blab7 blab8 blab9 blab10 blab11 blab12 blab13 blab14 blab15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blbb0 blbb1 blbb2 blbb3 blbb4 blbb5 blbb6 blbb7 blbb8 blbb9 blbb10 blbb11 blbb12 blbb13 blbb14 blbb15
+ tcam_row
cmatch match 0 {cnext}

* schematic row with its wire estimates, as ml_row in levels/rows.sp
xs0 wl bla0 blab0 blb0 blbb0 sl0 slb0 sml0 vdd 0 tcam_cell
xs1 wl bla1 blab1 blb1 blbb1 sl1 slb1 sml1 vdd 0 tcam_cell
xs2 wl bla2 blab2 blb2 blbb2 sl2 slb2 sml2 vdd 0 tcam_cell
xs3 wl bla3 blab3 blb3 blbb3 sl3 slb3 sml3 vdd 0 tcam_cell
xs4 wl bla4 blab4 blb4 blbb4 sl4 slb4 sml4 vdd 0 tcam_cell
xs5 wl bla5 blab5 blb5 blbb5 sl5 slb5 sml5 vdd 0 tcam_cell
xs6 wl bla6 blab6 blb6 blbb6 sl6 slb6 sml6 vdd 0 tcam_cell
xs7 wl bla7 blab7 blb7 blbb7 sl7 slb7 sml7 vdd 0 tcam_cell
xs8 wl bla8 blab8 blb8 blbb8 sl8 slb8 sml8 vdd 0 tcam_cell
xs9 wl bla9 blab9 blb9 blbb9 sl9 slb9 sml9 vdd 0 tcam_cell
xs10 wl bla10 blab10 blb10 blbb10 sl10 slb10 sml10 vdd 0 tcam_cell
xs11 wl bla11 blab11 blb11 blbb11 sl11 slb11 sml11 vdd 0 tcam_cell
xs12 wl bla12 blab12 blb12 blbb12 sl12 slb12 sml12 vdd 0 tcam_cell
xs13 wl bla13 blab13 blb13 blbb13 sl13 slb13 sml13 vdd 0 tcam_cell
xs14 wl bla14 blab14 blb14 blbb14 sl14 slb14 sml14 vdd 0 tcam_cell
xs15 wl bla15 blab15 blb15 blbb15 sl15 slb15 sml15 vdd 0 tcam_cell
csml0 sml0 0 2.5e-16
csml1 sml1 0 2.5e-16
rsml1 sml0 sml1 2.0
csml2 sml2 0 2.5e-16
rsml2 sml1 sml2 2.0
csml3 sml3 0 2.5e-16
rsml3 sml2 sml3 2.0
csml4 sml4 0 2.5e-16
rsml4 sml3 sml4 2.0
csml5 sml5 0 2.5e-16
rsml5 sml4 sml5 2.0
csml6 sml6 0 2.5e-16
rsml6 sml5 sml6 2.0
csml7 sml7 0 2.5e-16
rsml7 sml6 sml7 2.0
csml8 sml8 0 2.5e-16
rsml8 sml7 sml8 2.0
csml9 sml9 0 2.5e-16
rsml9 sml8 sml9 2.0
csml10 sml10 0 2.5e-16
rsml10 sml9 sml10 2.0
csml11 sml11 0 2.5e-16
rsml11 sml10 sml11 2.0
csml12 sml12 0 2.5e-16
rsml12 sml11 sml12 2.0
csml13 sml13 0 2.5e-16
rsml13 sml12 sml13 2.0
csml14 sml14 0 2.5e-16
rsml14 sml13 sml14 2.0
csml15 sml15 0 2.5e-16
rsml15 sml14 sml15 2.0
xspre sml0 seb_l rst_l vbias vdd 0 ml_precharge
xssa sml0 se_l seb_l rst_l vref vbias smatch vdd 0 mlsa
csmatch smatch 0 {cnext}

* charging current, after the hold-low lets go
idrawn 0 ml pwl(0 0 {tcharge} 0 {tcharge+10p} {icharge})
ischematic 0 sml0 pwl(0 0 {tcharge} 0 {tcharge+10p} {icharge})

.option method=gear reltol=1e-4
.tran 10p 8n
.control
save v(ml) v(sml0)
run
set wr_singlescale
set wr_vecnames
wrdata row_cml.txt v(ml) v(sml0)
.endc
.end
