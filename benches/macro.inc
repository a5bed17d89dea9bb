* macro with its supplies, reference and trim drive
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vtoi.spice
.include spice/baysteer.spice

* supply, ramped from 0 where ramp is set
.param ramp=0
vdd vdd 0 pwl(0 {ramp > 0 ? 0 : vdd} {ramp + 1p} {vdd})

* the dump returns to its own VDD-level source, so the VDD pin carries no full scale
vdump dump 0 {vdd}

* reference from outside the macro
vref_source vref_source 0 0.25
rref vref_source vref 10k

* trim pins through 1 kOhm, each bit taken from the code on trim_code so that a DC sweep of vtrim_code
* steps the trim code with the last solution as the next guess (+0.5 keeps floor off the integers)
vtrim_code trim_code 0 {trim}
btrim4 trim4_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/16) - 2*floor((v(trim_code) + 0.5)/32))
btrim3 trim3_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/8) - 2*floor((v(trim_code) + 0.5)/16))
btrim2 trim2_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/4) - 2*floor((v(trim_code) + 0.5)/8))
btrim1 trim1_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/2) - 2*floor((v(trim_code) + 0.5)/4))
btrim0 trim0_source 0 v = {vdd}*(floor(v(trim_code) + 0.5) - 2*floor((v(trim_code) + 0.5)/2))
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* starting guesses near the live state; the start-up bench shows that the reference gets there by itself
.nodeset v(xdut.vbp)=0.72 v(xdut.xvtoi.gate)=0.52 v(xdut.xvtoi.fb)=0.25 v(xdut.vbn)=0.22 v(xdut.vcas)=0.35 v(xdut.stack_drain)=0.44
+ v(xdut.vh)=0.8 v(xdut.dump)=0.8 v(xdut.xbias_amp.tail)=0.68 v(xdut.xbias_amp.n1)=0.13
+ v(xdut.xbias_amp.set)=0.42 v(xdut.xbias_amp.return)=0.42

xdut vdd 0 vref iout dump trim4 trim3 trim2 trim1 trim0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 baysteer
