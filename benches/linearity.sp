baysteer linearity: current of each segment and binary bit alone
.param trim=16 code=0
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6

.control
* all groups off, then each group alone; alter keeps the circuit and its mismatch sample
alterparam tmask = 0
alterparam bmask = 0
reset
op
let supply = v(vdd)
set supply = "$&supply"
let current = -i(vout)
echo "zero $&current" > groups.txt

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter v.xcode.vt$k dc = $supply
  op
  let current = -i(vout)
  echo "t$k $&current" >> groups.txt
  alter v.xcode.vt$k dc = 0
end

foreach k 0 1 2 3
  alter v.xcode.vb$k dc = $supply
  op
  let current = -i(vout)
  echo "b$k $&current" >> groups.txt
  alter v.xcode.vb$k dc = 0
end
.endc
.end
