* the trim pins' 1 kOhm resistors, the starting guesses and the macro, the part of the fixture after the trim
* pin sources (benches/macro.inc, or benches/trim_sweep.inc in the trim bench)
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* mode pins through 1 kOhm: operating, LED range
ven en_source 0 pwl(0 {vdd*en} {en_fall} {vdd*en} {en_fall + 1n} 0 {en_rise} 0 {en_rise + 1n} {vdd})
vrange range_source 0 {vdd*range}
ren en_source en 1k
rrange range_source range 1k

* starting guesses near the live state; the start-up bench shows that the reference gets there by itself
.nodeset v(xdut.vbp)=0.72 v(xdut.xvtoi.gate)=0.52 v(xdut.xvtoi.fb)=0.25 v(xdut.vbn)=0.22 v(xdut.vcas)=0.35 v(xdut.stack_drain)=0.44
+ v(xdut.vh)=0.8 v(xdut.dump)=0.8 v(xdut.xbias_amp.tail)=0.68 v(xdut.xbias_amp.n1)=0.13
+ v(xdut.xbias_amp.set)=0.42 v(xdut.xbias_amp.return)=0.42

xdut vdd 0 vref iout dump trim4 trim3 trim2 trim1 trim0 en range
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 baysteer
