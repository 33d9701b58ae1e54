violetmatchline whole circuit, write and search
.include benches/timing.inc
.include levels/rows.sp
.include levels/tcam_slice.sp
.include benches/stimulus/macro.inc

* supplies
vvddml vddml 0 {vdd}
vvddb vddb 0 {vdd}
vvddse vddse 0 {vdd}
vvdds vdds 0 {vdd}
vvddw vddw 0 {vdd}
vvddc vddc 0 {vdd}

xdut se we vddml vddb vddse vdds vddw vddc 0
+ kp0 kp1 kp2 kp3 kp4 kp5 kp6 kp7 kp8 kp9 kp10 kp11 kp12 kp13 kp14 kp15
+ kn0 kn1 kn2 kn3 kn4 kn5 kn6 kn7 kn8 kn9 kn10 kn11 kn12 kn13 kn14 kn15
+ da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15
+ db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15
+ wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15
+ match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 tcam_slice
cnext0 match0 0 {cnext}
cnext1 match1 0 {cnext}
cnext2 match2 0 {cnext}
cnext3 match3 0 {cnext}
cnext4 match4 0 {cnext}
cnext5 match5 0 {cnext}
cnext6 match6 0 {cnext}
cnext7 match7 0 {cnext}
cnext8 match8 0 {cnext}
cnext9 match9 0 {cnext}
cnext10 match10 0 {cnext}
cnext11 match11 0 {cnext}
cnext12 match12 0 {cnext}
cnext13 match13 0 {cnext}
cnext14 match14 0 {cnext}
cnext15 match15 0 {cnext}

* priority encoder
* Icarus takes the module's ports in declaration order with each bus MSB first, so the input vector is
* clk, rst_n, search, match[15:0] and the output vector addr[3:0], valid.
* Every bridge and the encoder get explicit delays of a few tens of ps, because XSPICE defaults to 1 ns.
aencin [clk rst_n search match15 match14 match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0]
+ [clk_d rst_n_d search_d match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d] encoder_in
.model encoder_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
aencoder [clk_d rst_n_d search_d match15_d match14_d match13_d match12_d match11_d match10_d match9_d match8_d match7_d match6_d match5_d match4_d match3_d match2_d match1_d match0_d]
+ [addr3_d addr2_d addr1_d addr0_d valid_d] encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/prio_encoder.vvp"] delay=10p
aencout [addr3_d addr2_d addr1_d addr0_d valid_d] [addr3 addr2 addr1 addr0 valid] encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
caddr0 addr0 0 1f
caddr1 addr1 0 1f
caddr2 addr2 0 1f
caddr3 addr3 0 1f
cvalid valid 0 1f

.option method=gear reltol=1e-4
.tran 50p {16*twrite+7*tclk+ttail}
.control
* Set trtol back to its default of 7. ngspice lowers it to 1 for the whole circuit once an XSPICE device
* is present, which made this run 1.7 times as long for the same figures.
set xtrtol=7
save v(xdut.vbias) v(xdut.vref)
save v(clk) v(rst_n) v(search) v(addr0) v(addr1) v(addr2) v(addr3) v(valid)
save v(se) v(match0) v(match1) v(match2) v(match3) v(match4)
save v(match5) v(match6) v(match7) v(match8) v(match9) v(match10)
save v(match11) v(match12) v(match13) v(match14) v(match15) v(xdut.xrow0.xc0.qa)
save v(xdut.xrow0.xc0.qb) v(xdut.xrow0.xc1.qa) v(xdut.xrow0.xc1.qb) v(xdut.xrow0.xc2.qa) v(xdut.xrow0.xc2.qb) v(xdut.xrow0.xc3.qa)
save v(xdut.xrow0.xc3.qb) v(xdut.xrow0.xc4.qa) v(xdut.xrow0.xc4.qb) v(xdut.xrow0.xc5.qa) v(xdut.xrow0.xc5.qb) v(xdut.xrow0.xc6.qa)
save v(xdut.xrow0.xc6.qb) v(xdut.xrow0.xc7.qa) v(xdut.xrow0.xc7.qb) v(xdut.xrow0.xc8.qa) v(xdut.xrow0.xc8.qb) v(xdut.xrow0.xc9.qa)
save v(xdut.xrow0.xc9.qb) v(xdut.xrow0.xc10.qa) v(xdut.xrow0.xc10.qb) v(xdut.xrow0.xc11.qa) v(xdut.xrow0.xc11.qb) v(xdut.xrow0.xc12.qa)
save v(xdut.xrow0.xc12.qb) v(xdut.xrow0.xc13.qa) v(xdut.xrow0.xc13.qb) v(xdut.xrow0.xc14.qa) v(xdut.xrow0.xc14.qb) v(xdut.xrow0.xc15.qa)
save v(xdut.xrow0.xc15.qb) v(xdut.xrow1.xc0.qa) v(xdut.xrow1.xc0.qb) v(xdut.xrow1.xc1.qa) v(xdut.xrow1.xc1.qb) v(xdut.xrow1.xc2.qa)
save v(xdut.xrow1.xc2.qb) v(xdut.xrow1.xc3.qa) v(xdut.xrow1.xc3.qb) v(xdut.xrow1.xc4.qa) v(xdut.xrow1.xc4.qb) v(xdut.xrow1.xc5.qa)
save v(xdut.xrow1.xc5.qb) v(xdut.xrow1.xc6.qa) v(xdut.xrow1.xc6.qb) v(xdut.xrow1.xc7.qa) v(xdut.xrow1.xc7.qb) v(xdut.xrow1.xc8.qa)
save v(xdut.xrow1.xc8.qb) v(xdut.xrow1.xc9.qa) v(xdut.xrow1.xc9.qb) v(xdut.xrow1.xc10.qa) v(xdut.xrow1.xc10.qb) v(xdut.xrow1.xc11.qa)
save v(xdut.xrow1.xc11.qb) v(xdut.xrow1.xc12.qa) v(xdut.xrow1.xc12.qb) v(xdut.xrow1.xc13.qa) v(xdut.xrow1.xc13.qb) v(xdut.xrow1.xc14.qa)
save v(xdut.xrow1.xc14.qb) v(xdut.xrow1.xc15.qa) v(xdut.xrow1.xc15.qb) v(xdut.xrow2.xc0.qa) v(xdut.xrow2.xc0.qb) v(xdut.xrow3.xc0.qa)
save v(xdut.xrow3.xc0.qb) v(xdut.xrow4.xc0.qa) v(xdut.xrow4.xc0.qb) v(xdut.xrow5.xc0.qa) v(xdut.xrow5.xc0.qb) v(xdut.xrow6.xc0.qa)
save v(xdut.xrow6.xc0.qb) v(xdut.xrow7.xc0.qa) v(xdut.xrow7.xc0.qb) v(xdut.xrow8.xc0.qa) v(xdut.xrow8.xc0.qb) v(xdut.xrow9.xc0.qa)
save v(xdut.xrow9.xc0.qb) v(xdut.xrow10.xc0.qa) v(xdut.xrow10.xc0.qb) v(xdut.xrow11.xc0.qa) v(xdut.xrow11.xc0.qb) v(xdut.xrow12.xc0.qa)
save v(xdut.xrow12.xc0.qb) v(xdut.xrow13.xc0.qa) v(xdut.xrow13.xc0.qb) v(xdut.xrow14.xc0.qa) v(xdut.xrow14.xc0.qb) v(xdut.xrow15.xc0.qa)
save v(xdut.xrow15.xc0.qb)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(xdut.vbias) v(xdut.vref) v(se) v(clk) v(rst_n) v(search) v(addr0) v(addr1) v(addr2) v(addr3) v(valid) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xdut.xrow0.xc0.qa) v(xdut.xrow0.xc0.qb) v(xdut.xrow0.xc1.qa) v(xdut.xrow0.xc1.qb) v(xdut.xrow0.xc2.qa) v(xdut.xrow0.xc2.qb) v(xdut.xrow0.xc3.qa) v(xdut.xrow0.xc3.qb) v(xdut.xrow0.xc4.qa) v(xdut.xrow0.xc4.qb) v(xdut.xrow0.xc5.qa) v(xdut.xrow0.xc5.qb) v(xdut.xrow0.xc6.qa) v(xdut.xrow0.xc6.qb) v(xdut.xrow0.xc7.qa) v(xdut.xrow0.xc7.qb) v(xdut.xrow0.xc8.qa) v(xdut.xrow0.xc8.qb) v(xdut.xrow0.xc9.qa) v(xdut.xrow0.xc9.qb) v(xdut.xrow0.xc10.qa) v(xdut.xrow0.xc10.qb) v(xdut.xrow0.xc11.qa) v(xdut.xrow0.xc11.qb) v(xdut.xrow0.xc12.qa) v(xdut.xrow0.xc12.qb) v(xdut.xrow0.xc13.qa) v(xdut.xrow0.xc13.qb) v(xdut.xrow0.xc14.qa) v(xdut.xrow0.xc14.qb) v(xdut.xrow0.xc15.qa) v(xdut.xrow0.xc15.qb) v(xdut.xrow1.xc0.qa) v(xdut.xrow1.xc0.qb) v(xdut.xrow1.xc1.qa) v(xdut.xrow1.xc1.qb) v(xdut.xrow1.xc2.qa) v(xdut.xrow1.xc2.qb) v(xdut.xrow1.xc3.qa) v(xdut.xrow1.xc3.qb) v(xdut.xrow1.xc4.qa) v(xdut.xrow1.xc4.qb) v(xdut.xrow1.xc5.qa) v(xdut.xrow1.xc5.qb) v(xdut.xrow1.xc6.qa) v(xdut.xrow1.xc6.qb) v(xdut.xrow1.xc7.qa) v(xdut.xrow1.xc7.qb) v(xdut.xrow1.xc8.qa) v(xdut.xrow1.xc8.qb) v(xdut.xrow1.xc9.qa) v(xdut.xrow1.xc9.qb) v(xdut.xrow1.xc10.qa) v(xdut.xrow1.xc10.qb) v(xdut.xrow1.xc11.qa) v(xdut.xrow1.xc11.qb) v(xdut.xrow1.xc12.qa) v(xdut.xrow1.xc12.qb) v(xdut.xrow1.xc13.qa) v(xdut.xrow1.xc13.qb) v(xdut.xrow1.xc14.qa) v(xdut.xrow1.xc14.qb) v(xdut.xrow1.xc15.qa) v(xdut.xrow1.xc15.qb) v(xdut.xrow2.xc0.qa) v(xdut.xrow2.xc0.qb) v(xdut.xrow3.xc0.qa) v(xdut.xrow3.xc0.qb) v(xdut.xrow4.xc0.qa) v(xdut.xrow4.xc0.qb) v(xdut.xrow5.xc0.qa) v(xdut.xrow5.xc0.qb) v(xdut.xrow6.xc0.qa) v(xdut.xrow6.xc0.qb) v(xdut.xrow7.xc0.qa) v(xdut.xrow7.xc0.qb) v(xdut.xrow8.xc0.qa) v(xdut.xrow8.xc0.qb) v(xdut.xrow9.xc0.qa) v(xdut.xrow9.xc0.qb) v(xdut.xrow10.xc0.qa) v(xdut.xrow10.xc0.qb) v(xdut.xrow11.xc0.qa) v(xdut.xrow11.xc0.qb) v(xdut.xrow12.xc0.qa) v(xdut.xrow12.xc0.qb) v(xdut.xrow13.xc0.qa) v(xdut.xrow13.xc0.qb) v(xdut.xrow14.xc0.qa) v(xdut.xrow14.xc0.qb) v(xdut.xrow15.xc0.qa) v(xdut.xrow15.xc0.qb)
.endc
.end
