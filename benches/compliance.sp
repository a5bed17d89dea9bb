baysteer compliance: full scale as IOUT falls from 1.0 V to 0.3 V
.param trim=16 code=255
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 1.0

.control
dc vout 1.0 0.3 -0.01
let fs = -i(vout)*256/255
let top = fs[0]
let fall = (top - fs)/top*100
let drop_pct = vecmax(fall)
let fs_high_ua = top*1e6
let fs_low_ua = fs[length(fs)-1]*1e6
echo "drop_pct = $&drop_pct"
echo "fs_high_ua = $&fs_high_ua"
echo "fs_low_ua = $&fs_low_ua"

* output conductance at code 255: a central difference at 0.6 V, a three-point end difference at 0.3 V
let pin = -i(vout)
let volts = v(iout)
let last = length(pin) - 1
let mid = 40
let step = volts[mid - 1] - volts[mid]
let gout_06_ns = (pin[mid - 1] - pin[mid + 1])/(2*step)*1e9
let gout_03_ns = (4*pin[last - 1] - 3*pin[last] - pin[last - 2])/(2*step)*1e9
echo "gout_06_ns = $&gout_06_ns"
echo "gout_03_ns = $&gout_03_ns"

* sweep kept for the datasheet plot
set wr_singlescale
set wr_vecnames = false
wrdata compliance.dat i(vout)
.endc
.end
