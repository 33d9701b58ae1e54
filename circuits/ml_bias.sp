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
* VREF sits one gate-source drop above VON at the input device's current density. The MLSA input, with its
* gate at VREF, then stops passing its load current when the ML reaches VON.
xpr vref vbias vdd vdd sg13_lv_pmos w=1.00u l=0.50u ng=2 ; two units
* Five parallel strings of five input fingers each keep the finger's W/L and current density. Each device
* is its own instance, so the 25 mismatch draws average to a shared offset of about 4 mV sigma, where one
* finger gave 20 mV.
xnr11 vref vref r11 vss sg13_lv_nmos w=0.15u l=0.25u
xnr12 r11 vref r12 vss sg13_lv_nmos w=0.15u l=0.25u
xnr13 r12 vref r13 vss sg13_lv_nmos w=0.15u l=0.25u
xnr14 r13 vref r14 vss sg13_lv_nmos w=0.15u l=0.25u
xnr15 r14 vref von vss sg13_lv_nmos w=0.15u l=0.25u
xnr21 vref vref r21 vss sg13_lv_nmos w=0.15u l=0.25u
xnr22 r21 vref r22 vss sg13_lv_nmos w=0.15u l=0.25u
xnr23 r22 vref r23 vss sg13_lv_nmos w=0.15u l=0.25u
xnr24 r23 vref r24 vss sg13_lv_nmos w=0.15u l=0.25u
xnr25 r24 vref von vss sg13_lv_nmos w=0.15u l=0.25u
xnr31 vref vref r31 vss sg13_lv_nmos w=0.15u l=0.25u
xnr32 r31 vref r32 vss sg13_lv_nmos w=0.15u l=0.25u
xnr33 r32 vref r33 vss sg13_lv_nmos w=0.15u l=0.25u
xnr34 r33 vref r34 vss sg13_lv_nmos w=0.15u l=0.25u
xnr35 r34 vref von vss sg13_lv_nmos w=0.15u l=0.25u
xnr41 vref vref r41 vss sg13_lv_nmos w=0.15u l=0.25u
xnr42 r41 vref r42 vss sg13_lv_nmos w=0.15u l=0.25u
xnr43 r42 vref r43 vss sg13_lv_nmos w=0.15u l=0.25u
xnr44 r43 vref r44 vss sg13_lv_nmos w=0.15u l=0.25u
xnr45 r44 vref von vss sg13_lv_nmos w=0.15u l=0.25u
xnr51 vref vref r51 vss sg13_lv_nmos w=0.15u l=0.25u
xnr52 r51 vref r52 vss sg13_lv_nmos w=0.15u l=0.25u
xnr53 r52 vref r53 vss sg13_lv_nmos w=0.15u l=0.25u
xnr54 r53 vref r54 vss sg13_lv_nmos w=0.15u l=0.25u
xnr55 r54 vref von vss sg13_lv_nmos w=0.15u l=0.25u
xron von vss vss rppd w=0.50u l=146u                   ; 76 kOhm of rppd, which moves 9% over the corners where rhigh moves 45%

* decoupling
xcb vdd vbias cap_cmim w=26u l=26u                     ; 1 pF against the per-cycle kick of 32 source drains
xcr vref vss cap_cmim w=26u l=26u                      ; 1 pF against the gate kick of 16 inputs turning off at once
.ends ml_bias
