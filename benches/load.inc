* next stage: a PMOS diode input from its own VDD-level source, and 2 pF on the pin
vload load_supply 0 {vdd}
vdiode load_supply diode_source 0
xload out out diode_source diode_source sg13_lv_pmos w=20u l=0.5u ng=4
cload out 0 2p

* pin current, read through 0 V
vpin out iout 0
