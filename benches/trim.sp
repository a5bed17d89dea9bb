baysteer trim: full scale at code 255 over the 32 trim codes
.param trim=16 code=255
.include benches/macro_supplies.inc
.include benches/trim_sweep.inc
.include benches/macro_dut.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6

.control
* one DC sweep of the trim code on one circuit and mismatch sample: each code starts from the last
* code's solution, where an operating point for each code started cold and gmin-stepped at slow
dc vtrim_code 0 31 1
let fs = -i(vout)*256/255

* the figures stand only if the sweep holds all 32 codes and each point's trim pins carry its code's bits
let points = length(fs)
let decode_error = 99
if points eq 32
  let pins = (16*v(trim4_source) + 8*v(trim3_source) + 4*v(trim2_source) + 2*v(trim1_source) + v(trim0_source))/v(vdd)
  let decode_error = vecmax(abs(pins - vector(32))) + vecmax(abs(v(trim_code) - vector(32)))
end
if decode_error gt 0.001
  echo "error: the trim sweep gave $&points points and missed its codes by up to $&decode_error; no figures"
else
  let k = 0
  while k lt 32
    let value = fs[k]
    echo "$&k $&value" >> trim_codes.txt
    let k = k + 1
  end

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
end
.endc
.end
