* ml_bias: unit current and onset reference for the array
.subckt ml_bias vbias vref vdd vss

* threshold-referenced loop
* The unit current is VGS(xnv) / R1. Both rise at cold and fall when hot, so the current holds within
* 0.83 to 1.09 of typical over the corners where a supply-referenced bias moved by 2.8 times.
xpd vbias vbias vdd vdd sg13_lv_pmos w=0.50u l=0.50u   ; unit diode, the device of the row sources
xpm gate vbias vdd vdd sg13_lv_pmos w=0.50u l=0.50u    ; copies the unit into the reference device
xnv gate xr vss vss sg13_lv_nmos w=1.50u l=0.50u       ; VGS reference; L=0.5u tracks rhigh over the corners with little DIBL
xnf vbias gate xr vss sg13_lv_nmos w=4.00u l=2.00u     ; long-channel follower, its low threshold leaves headroom at 1.08 V
xr1 xr vss vss rhigh w=0.50u l=93u                     ; 300 kOhm, 0.93 uA unit at typical

* start-up
* kickb rides the supply up through xck and pulls VBIAS down, which lifts the reference drain. Once the
* loop holds that drain up, xnk keeps kickb at ground, so no start-up device conducts while the loop runs.
* A loop that falls back to zero current during a slow ramp lets kickb rise with the supply again.
xck vdd kickb cap_cmim w=6u l=6u                       ; 55 fF
xnk kickb gate vss vss sg13_lv_nmos w=0.15u l=0.50u    ; ends the kick once the reference drain is up
xns vbias kickb vss vss sg13_lv_nmos w=0.50u l=0.50u   ; pulls VBIAS down during the kick

* onset replica
* Two units run through three strings of thirteen input fingers, 4.3 times the input's current density.
* The input passes its six-unit load only while the ML stays under the difference of the two gate-source
* drops, about 0.14 V, so no resistor sets the onset. It falls by about a tenth where rhigh at wcs and
* fast transistors take the unit current to 0.57 of typical.
* Each finger is its own instance, so the 39 mismatch draws average to a shared offset of about 3.3 mV
* sigma, where one finger gives 20 mV.
xpr vref vbias vdd vdd sg13_lv_pmos w=1.00u l=0.50u ng=2 ; two units
xnr1_1 vref vref r1_1 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_2 r1_1 vref r1_2 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_3 r1_2 vref r1_3 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_4 r1_3 vref r1_4 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_5 r1_4 vref r1_5 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_6 r1_5 vref r1_6 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_7 r1_6 vref r1_7 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_8 r1_7 vref r1_8 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_9 r1_8 vref r1_9 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_10 r1_9 vref r1_10 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_11 r1_10 vref r1_11 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_12 r1_11 vref r1_12 vss sg13_lv_nmos w=0.15u l=0.25u
xnr1_13 r1_12 vref vss vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_1 vref vref r2_1 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_2 r2_1 vref r2_2 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_3 r2_2 vref r2_3 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_4 r2_3 vref r2_4 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_5 r2_4 vref r2_5 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_6 r2_5 vref r2_6 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_7 r2_6 vref r2_7 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_8 r2_7 vref r2_8 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_9 r2_8 vref r2_9 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_10 r2_9 vref r2_10 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_11 r2_10 vref r2_11 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_12 r2_11 vref r2_12 vss sg13_lv_nmos w=0.15u l=0.25u
xnr2_13 r2_12 vref vss vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_1 vref vref r3_1 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_2 r3_1 vref r3_2 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_3 r3_2 vref r3_3 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_4 r3_3 vref r3_4 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_5 r3_4 vref r3_5 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_6 r3_5 vref r3_6 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_7 r3_6 vref r3_7 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_8 r3_7 vref r3_8 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_9 r3_8 vref r3_9 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_10 r3_9 vref r3_10 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_11 r3_10 vref r3_11 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_12 r3_11 vref r3_12 vss sg13_lv_nmos w=0.15u l=0.25u
xnr3_13 r3_12 vref vss vss sg13_lv_nmos w=0.15u l=0.25u

* decoupling
xcb vdd vbias cap_cmim w=26u l=26u                     ; 1 pF against the per-cycle kick of 32 source drains
xcr vref vss cap_cmim w=26u l=26u                      ; 1 pF against the gate kick of 16 inputs turning off at once
.ends ml_bias
