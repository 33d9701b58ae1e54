* ml_bias: base-current and onset reference for the array
.subckt ml_bias vbias vref vdd vss

* reference current
xpd vbias vbias vdd vdd sg13_lv_pmos w=0.25u l=0.25u    ; unit diode, 1 uA at typical
xr1 vbias vss vss rhigh w=0.50u l=220u                   ; 650 kOhm sets the unit current from the supply

* onset replica
* VREF sits one gate-source drop above VON at the input device's current density. An MLSA input, six
* replicas wide, with its gate at VREF and its source on the ML then carries its 6 uA load current when
* the ML reaches VON, so the input's own threshold drops out of the onset.
xpm vref vbias vdd vdd sg13_lv_pmos w=0.25u l=0.25u      ; one unit, a sixth of the MLSA load current
xnr vref vref von vss sg13_lv_nmos w=0.15u l=0.25u       ; a sixth of the MLSA input device, at its current density
xron von vss vss rhigh w=0.50u l=60.9u                  ; 180 kOhm, VON = 0.18 V at 1 uA

* decoupling
xcb vdd vbias cap_cmim w=26u l=26u                      ; 1 pF against the per-cycle kick of 32 source drains
xcr vref vss cap_cmim w=26u l=26u                      ; 1 pF against the gate kick of 16 inputs turning off at once
.ends ml_bias
