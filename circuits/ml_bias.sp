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
xnr vref vref von vss sg13_lv_nmos w=0.15u l=0.25u     ; one finger of the MLSA input, which carries six units on three
xron von vss vss rppd w=0.50u l=128u                   ; 67 kOhm of rppd, which moves 9% over the corners where rhigh moves 45%

* decoupling
xcb vdd vbias cap_cmim w=26u l=26u                     ; 1 pF against the per-cycle kick of 32 source drains
xcr vref vss cap_cmim w=26u l=26u                      ; 1 pF against the gate kick of 16 inputs turning off at once
.ends ml_bias
