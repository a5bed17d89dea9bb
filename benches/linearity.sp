baysteer linearity: current of each segment and binary bit alone
.param trim=16 code=0
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6

.control
alterparam tmask = 0
alterparam bmask = 0
reset
op
let current = -i(vout)
echo "zero $&current" > groups.txt

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let mask = 2^$k
  alterparam tmask = $&mask
  reset
  op
  let current = -i(vout)
  echo "t$k $&current" >> groups.txt
end

alterparam tmask = 0
foreach k 0 1 2 3
  let mask = 2^$k
  alterparam bmask = $&mask
  reset
  op
  let current = -i(vout)
  echo "b$k $&current" >> groups.txt
end
.endc
.end
