violetmatchline noise of a line held by one missing bit
* ngspice has no periodic noise analysis, so the sensing phase itself has none. This .noise run takes
* the one state of a sensing line that stands still, a line held by one missing bit with its source,
* MLSA load and bias on, and integrates the noise on the ML and on the sense node from 1 kHz to 100 GHz.

* supplies, bias and sensing phases
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
xbias vbias vref vddb 0 ml_bias
.nodeset v(vbias)={vdd-0.55} v(vref)=0.65
vsel se_l 0 {vdd}
vsebl seb_l 0 0
vrstl rst_l 0 0

* one line: MLSA, source, one missing cell and 15 matching cells, all storing 0
xsa ml se_l seb_l rst_l vref vbias match vdd 0 mlsa
xpre ml seb_l rst_l vbias vdd 0 ml_precharge
xc0 0 vdd vdd vdd vdd vdd 0 ml vdd 0 tcam_cell
vqa0 xc0.qa 0 {vdd}
vqab0 xc0.qab 0 0
vqb0 xc0.qb 0 0
vqbb0 xc0.qbb 0 {vdd}
xc1 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa1 xc1.qa 0 {vdd}
vqab1 xc1.qab 0 0
vqb1 xc1.qb 0 0
vqbb1 xc1.qbb 0 {vdd}
xc2 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa2 xc2.qa 0 {vdd}
vqab2 xc2.qab 0 0
vqb2 xc2.qb 0 0
vqbb2 xc2.qbb 0 {vdd}
xc3 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa3 xc3.qa 0 {vdd}
vqab3 xc3.qab 0 0
vqb3 xc3.qb 0 0
vqbb3 xc3.qbb 0 {vdd}
xc4 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa4 xc4.qa 0 {vdd}
vqab4 xc4.qab 0 0
vqb4 xc4.qb 0 0
vqbb4 xc4.qbb 0 {vdd}
xc5 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa5 xc5.qa 0 {vdd}
vqab5 xc5.qab 0 0
vqb5 xc5.qb 0 0
vqbb5 xc5.qbb 0 {vdd}
xc6 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa6 xc6.qa 0 {vdd}
vqab6 xc6.qab 0 0
vqb6 xc6.qb 0 0
vqbb6 xc6.qbb 0 {vdd}
xc7 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa7 xc7.qa 0 {vdd}
vqab7 xc7.qab 0 0
vqb7 xc7.qb 0 0
vqbb7 xc7.qbb 0 {vdd}
xc8 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa8 xc8.qa 0 {vdd}
vqab8 xc8.qab 0 0
vqb8 xc8.qb 0 0
vqbb8 xc8.qbb 0 {vdd}
xc9 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa9 xc9.qa 0 {vdd}
vqab9 xc9.qab 0 0
vqb9 xc9.qb 0 0
vqbb9 xc9.qbb 0 {vdd}
xc10 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa10 xc10.qa 0 {vdd}
vqab10 xc10.qab 0 0
vqb10 xc10.qb 0 0
vqbb10 xc10.qbb 0 {vdd}
xc11 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa11 xc11.qa 0 {vdd}
vqab11 xc11.qab 0 0
vqb11 xc11.qb 0 0
vqbb11 xc11.qbb 0 {vdd}
xc12 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa12 xc12.qa 0 {vdd}
vqab12 xc12.qab 0 0
vqb12 xc12.qb 0 0
vqbb12 xc12.qbb 0 {vdd}
xc13 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa13 xc13.qa 0 {vdd}
vqab13 xc13.qab 0 0
vqb13 xc13.qb 0 0
vqbb13 xc13.qbb 0 {vdd}
xc14 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa14 xc14.qa 0 {vdd}
vqab14 xc14.qab 0 0
vqb14 xc14.qb 0 0
vqbb14 xc14.qbb 0 {vdd}
xc15 0 vdd vdd vdd vdd 0 vdd ml vdd 0 tcam_cell
vqa15 xc15.qa 0 {vdd}
vqab15 xc15.qab 0 0
vqb15 xc15.qb 0 0
vqbb15 xc15.qbb 0 {vdd}

* ML wire, by the schematic row's estimate of 0.25 fF a cell
cwire ml 0 4f

* The MLSA is bistable at DC, and at slow and fast the operating point settles with the feedback on.
* The feedback node is held at VDD, where a missing line keeps it through the sense window.
vfb xsa.fb 0 {vdd}

* .noise needs an input; this one drives nothing
vin in 0 dc 0 ac 1
rin in 0 1k

.control
op
let miss_level = v(ml)*1e3
echo "miss_level_mv = $&miss_level"
noise v(ml) vin dec 20 1k 100g
setplot noise2
let ml_noise = onoise_total*1e6
echo "ml_noise_uv = $&ml_noise"
noise v(xsa.sns) vin dec 20 1k 100g
setplot noise4
let sense_noise = onoise_total*1e6
echo "sense_noise_uv = $&sense_noise"
.endc
.end
