baysteer array: current of each group alone, drains at 0.28 V, bias of trim code 16
.param vdrain=0.28 i_trim=6.4u

vdd vdd 0 {vdd}

* trim mirror at code 16: 71 units for I_T and 22 for I_CAS, 3 um by 30 um each
iref ref 0 {i_trim}
xmref ref ref vdd vdd sg13_lv_pmos w=213u l=30u ng=71
xmt vbn ref vdd vdd sg13_lv_pmos w=213u l=30u ng=71
xmcas vcas ref vdd vdd sg13_lv_pmos w=66u l=30u ng=22

* the array is judged alone, so its stack is diode-connected here in place of bias_amp's loop; the
* groups' ratios to one another, which make DNL, do not depend on how VBN is driven
xdut vbn vcas vbn 0 vcas d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14
+ d_b0 d_b1 d_b2 d_b3 d_dump source_array

* every group drain held where the on switch leaves it
vt0 d_t0 0 {vdrain}
vt1 d_t1 0 {vdrain}
vt2 d_t2 0 {vdrain}
vt3 d_t3 0 {vdrain}
vt4 d_t4 0 {vdrain}
vt5 d_t5 0 {vdrain}
vt6 d_t6 0 {vdrain}
vt7 d_t7 0 {vdrain}
vt8 d_t8 0 {vdrain}
vt9 d_t9 0 {vdrain}
vt10 d_t10 0 {vdrain}
vt11 d_t11 0 {vdrain}
vt12 d_t12 0 {vdrain}
vt13 d_t13 0 {vdrain}
vt14 d_t14 0 {vdrain}
vb0 d_b0 0 {vdrain}
vb1 d_b1 0 {vdrain}
vb2 d_b2 0 {vdrain}
vb3 d_b3 0 {vdrain}
vdump d_dump 0 {vdrain}

* starting guesses near the live state: without them the operating point falls back to gmin
* stepping, which takes minutes on the extracted array
.nodeset v(vbn)=0.22 v(vcas)=0.35

* no switch here, so no group leaks when off and zero is exactly 0
.control
op
echo "zero 0" > groups.txt
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let current = -vt{$k}#branch
  let total = total + current
  echo "t$k $&current" >> groups.txt
end
foreach k 0 1 2 3
  let current = -vb{$k}#branch
  let total = total + current
  echo "b$k $&current" >> groups.txt
end
let full_scale_ua = 1e6*total
let vbn_mv = 1e3*v(vbn)
let vcas_mv = 1e3*v(vcas)
echo "full_scale_ua = $&full_scale_ua"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
.endc
.end
