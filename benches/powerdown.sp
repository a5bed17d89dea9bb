baysteer power-down: EN low at code 255, current of the VDD pin and of IOUT and IDUMP once settled
.param trim=16
.include benches/macro.inc
.include benches/load.inc

* EN falls once the decoder holds code 255
.param en_fall=2u run_end=10m
.csparam fall_time={en_fall}
.csparam run_time={run_end}
.csparam supply={vdd}

* the decoder is the Yosys netlist of its RTL in the kit's cells, powered from VDD with the macro, so that
* its leakage counts; it drives the macro's 19 buffers as in the product
.include build/decoder/decoder_cells.spice
xdecoder clk rst_n code7 code6 code5 code4 code3 code2 code1 code0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 vdd 0 decoder_cells

* code 255 is clocked in once, then every decoder input stays still
vcode code_source 0 {vdd}
rcode7 code_source code7 1k
rcode6 code_source code6 1k
rcode5 code_source code5 1k
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k
vrst_n rst_n_source 0 pwl(0 0 0.2u 0 {0.2u + 0.2n} {vdd})
rrst_n rst_n_source rst_n 1k
vclk clk_source 0 pwl(0 0 0.5u 0 {0.5u + 0.2n} {vdd} 0.6u {vdd} {0.6u + 0.2n} 0)
rclk clk_source clk 1k

.control
save i(vdd) i(vpin) i(vdump) v(t0) v(t14) v(b0)
tran 10n $&run_time 0 100u

* the held bias nodes droop by their leakage, so the figures are the worse of the first 20 us after
* the fall and the last millisecond of the run
let held_from = fall_time + 10u
let held_to = fall_time + 20u
let late_from = run_time - 1m
meas tran idd_held avg i(vdd) from=$&held_from to=$&held_to
meas tran idd_late avg i(vdd) from=$&late_from to=$&run_time
meas tran iout_held avg i(vpin) from=$&held_from to=$&held_to
meas tran iout_late avg i(vpin) from=$&late_from to=$&run_time
meas tran idump_held avg i(vdump) from=$&held_from to=$&held_to
meas tran idump_late avg i(vdump) from=$&late_from to=$&run_time
meas tran code_t0 find v(t0) at=$&held_from
meas tran code_b0 find v(b0) at=$&held_from

let idd_held_na = abs(idd_held)*1e9
let idd_late_na = abs(idd_late)*1e9
let iout_held_na = (abs(iout_held) + abs(idump_held))*1e9
let iout_late_na = (abs(iout_late) + abs(idump_late))*1e9
let idd_na = idd_held_na
if idd_late_na gt idd_na
  let idd_na = idd_late_na
end
let iout_na = iout_held_na
if iout_late_na gt iout_na
  let iout_na = iout_late_na
end

* the figures count only with code 255 in the decoder
let code_ok = 0
if code_t0 gt 0.9*supply
  if code_b0 gt 0.9*supply
    let code_ok = 1
  end
end
echo "idd_held_na = $&idd_held_na"
echo "idd_late_na = $&idd_late_na"
echo "iout_held_na = $&iout_held_na"
echo "iout_late_na = $&iout_late_na"
if code_ok gt 0
  echo "idd_na = $&idd_na"
  echo "iout_na = $&iout_na"
else
  echo "the decoder does not hold code 255"
end
.endc
.end
