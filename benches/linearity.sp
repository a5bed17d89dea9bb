baysteer linearity: current of each segment and binary bit
.param trim=16 code=0
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6

* the direct Newton iteration from zero fails at -20 C with NaN in the PSP devices, and every
* mismatch sample runs there, so the operating points go straight to gmin stepping
.option noopiter

* Every group is read from the drain current of its output switch with all groups on, in one
* operating point. The array sinks the same 256 units at every code and each drain sits where it
* would alone, so this equals the current of each group alone (to about 1e-6 at slow), while the
* operating point at -20 C, which needs gmin stepping, is solved twice instead of twenty times.
.control
* all groups off; alter keeps the circuit and its mismatch sample
alterparam tmask = 0
alterparam bmask = 0
reset
op
let zero = -i(vout)
echo "zero $&zero" > groups.txt

* every operating point makes a new plot, so the value travels as a variable
set zero = "$&zero"

alterparam tmask = 32767
alterparam bmask = 15
reset
op
foreach group t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
  let current = $zero + @n.xdut.xsw_{$group}.xmo.nsg13_lv_nmos[ids]
  echo "$group $&current" >> groups.txt
end
.endc
.end
