baysteer electrode: full scale at code 255 in both ranges, and their ratio
.param trim=16 code=255
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.6
.csparam supply={vdd}

.control
* led range first, then the same circuit with RANGE high
alter vrange dc = 0
op
let range_low = v(range)/supply
let fs_low = -i(vout)*256/255
set fs_low = "$&fs_low"
set range_low = "$&range_low"

alter vrange dc = $&supply
op
let range_high = v(range)/supply
let fs_high = -i(vout)*256/255

* the figures stand only if the RANGE pin really took both levels
if ($range_low gt 0.05) or (range_high lt 0.95)
  echo "error: RANGE sat at $range_low and $&range_high of VDD; no figures"
  quit 1
end

let signed_pct = (fs_high/$fs_low*8 - 1)*100
let ratio_error_pct = abs(signed_pct)
let fs_led_ua = $fs_low*1e6
let fs_electrode_ua = fs_high*1e6
echo "ratio_error_pct = $&ratio_error_pct"
echo "signed_pct = $&signed_pct"
echo "fs_led_ua = $&fs_led_ua"
echo "fs_electrode_ua = $&fs_electrode_ua"
.endc
.end
