* the macro's supplies and reference, the part of the macro fixture before the trim pin sources
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vtoi.spice
.include spice/baysteer.spice

* supply, ramped from 0 where ramp is set
.param ramp=0

* modes: en=1 operates, range=1 selects the electrode range; EN goes low at en_fall and high at en_rise
* (both after every other bench's run)
.param en=1 range=0 en_fall=1 en_rise=2
vdd vdd 0 dc {vdd} pwl(0 {ramp > 0 ? 0 : vdd} {ramp + 1p} {vdd})

* the dump returns to its own VDD-level source, so the VDD pin carries no full scale
vdump dump 0 {vdd}

* reference from outside the macro
vref_source vref_source 0 0.25
rref vref_source vref 10k
