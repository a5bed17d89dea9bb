decoder through d_cosim, checked at its kit buffers

.include decoder.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* clock and reset
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk 50
vrst rst_n_s 0 pwl(0 0 95n 0 95.1n {vdd} 820n {vdd} 820.1n 0)
rrst rst_n_s rst_n 1k

* code 255 under reset, then 0 1 15 16 127 128 255, then an asynchronous reset
vcode7 code7_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 600n 0 600.1n {vdd})
vcode6 code6_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode5 code5_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode4 code4_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode3 code3_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode2 code2_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode1 code1_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
vcode0 code0_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd})
rcode7 code7_s code7 1k
rcode6 code6_s code6 1k
rcode5 code5_s code5 1k
rcode4 code4_s code4 1k
rcode3 code3_s code3 1k
rcode2 code2_s code2 1k
rcode1 code1_s code1 1k
rcode0 code0_s code0 1k

xdec clk rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 decoder_cosim

* kit buffers, as in front of each switch cell
xbt14 dt14 t14 vdd 0 sg13g2_buf_2
xbt13 dt13 t13 vdd 0 sg13g2_buf_2
xbt12 dt12 t12 vdd 0 sg13g2_buf_2
xbt11 dt11 t11 vdd 0 sg13g2_buf_2
xbt10 dt10 t10 vdd 0 sg13g2_buf_2
xbt9 dt9 t9 vdd 0 sg13g2_buf_2
xbt8 dt8 t8 vdd 0 sg13g2_buf_2
xbt7 dt7 t7 vdd 0 sg13g2_buf_2
xbt6 dt6 t6 vdd 0 sg13g2_buf_2
xbt5 dt5 t5 vdd 0 sg13g2_buf_2
xbt4 dt4 t4 vdd 0 sg13g2_buf_2
xbt3 dt3 t3 vdd 0 sg13g2_buf_2
xbt2 dt2 t2 vdd 0 sg13g2_buf_2
xbt1 dt1 t1 vdd 0 sg13g2_buf_2
xbt0 dt0 t0 vdd 0 sg13g2_buf_2
xbb3 db3 b3 vdd 0 sg13g2_buf_2
xbb2 db2 b2 vdd 0 sg13g2_buf_2
xbb1 db1 b1 vdd 0 sg13g2_buf_2
xbb0 db0 b0 vdd 0 sg13g2_buf_2

.control
save vdd dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0
tran 100p 900n 0 1n
* the samples are indexed on the 100 ps grid that linearize makes from the tran step
linearize

* sample 40 ns after each clock edge, and 20 ns after the reset before its next edge
compose sample values 90n 190n 290n 390n 490n 590n 690n 790n 840n 890n
compose expect values 0 0 1 15 16 127 128 255 0 0
compose loaded values 0 1 1 1 1 1 1 1 0 0

* compare with gt, lt and ne, because > and < redirect a control line to a file
let mismatches = 0
let codes = 0
let i = 0
while i lt length(sample)
  let when = sample[i]
  let idx = floor(when/100p + 0.5)
  let threshold = 0.5*v(vdd)[idx]
  let segments = floor(expect[i]/16)
  let rest = expect[i] - 16*segments

  let k = 0
  foreach node dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14
    let want = segments gt k
    let got = v($node)[idx] gt threshold
    if want ne got
      let mismatches = mismatches + 1
      echo mismatch at $&when s on $node
    end
    let k = k + 1
  end

  let weight = 1
  foreach node db0 db1 db2 db3
    let quotient = floor(rest/weight)
    let want = quotient - 2*floor(quotient/2)
    let got = v($node)[idx] gt threshold
    if want ne got
      let mismatches = mismatches + 1
      echo mismatch at $&when s on $node
    end
    let weight = 2*weight
  end

  let codes = codes + loaded[i]
  let i = i + 1
end

echo mismatches = $&mismatches
echo codes = $&codes
.endc

.end
