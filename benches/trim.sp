baysteer trim: full scale at code 255 over the 32 trim codes
.param trim=16 code=255
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6

.control
op
let supply = v(vdd)
set supply = "$&supply"

* each trim pin source set from the bits of the code; alter keeps the circuit and its mismatch sample
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = (floor($k/2^$bit) - 2*floor($k/2^($bit + 1)))*$supply
    alter vtrim$bit dc = $&level
  end
  op
  let value = -i(vout)*256/255
  set fs_$k = "$&value"
  echo "$k $&value" >> trim_codes.txt
end

* every operating point makes a new plot, so the values travel as variables
compose fs values $fs_0 $fs_1 $fs_2 $fs_3 $fs_4 $fs_5 $fs_6 $fs_7 $fs_8 $fs_9 $fs_10 $fs_11 $fs_12 $fs_13 $fs_14 $fs_15 $fs_16 $fs_17 $fs_18 $fs_19 $fs_20 $fs_21 $fs_22 $fs_23 $fs_24 $fs_25 $fs_26 $fs_27 $fs_28 $fs_29 $fs_30 $fs_31

let nominal = fs[16]
let low_pct = fs[0]/nominal*100
let high_pct = fs[31]/nominal*100
let steps = abs(fs[1,31] - fs[0,30])/nominal*100
let step_pct = vecmax(steps)
let smallest_step_pct = vecmin(steps)
let fs16_ua = nominal*1e6
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "step_pct = $&step_pct"
echo "smallest_step_pct = $&smallest_step_pct"
echo "fs16_ua = $&fs16_ua"
.endc
.end
