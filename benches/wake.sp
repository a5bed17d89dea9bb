baysteer wake: EN low for gap at code 255 with VDD present, IOUT against its value with EN high
.param trim=16 gap=20u
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc

* EN falls 2 us in and rises after the gap
.param en_fall=2u en_rise={en_fall + gap} wake_window=30u
.csparam gap_time={gap}
.include benches/stimulus_wake.inc
.csparam fall_time={en_fall}
.csparam rise_time={en_rise}
.csparam run_end={en_rise + wake_window}

* full scale of the range in use: 102.4 uA, or an eighth of it with RANGE high
.csparam full_scale={102.4u/(1 + 7*range)}

* code 255 on the decoder's lines, which need no clock once loaded
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask=32767 bmask=15

.control
save i(vpin)
op
let final_op = i(vpin)
set final_value = "$&final_op"

* the grid's corners bound the steps near the edges, the gap takes what the circuit allows
tran 20n $&run_end 0 $&gap_time
let final = $final_value
let run_us = run_end*1e6
let band = 0.01*final

* a measure that finds nothing keeps its old value, so every result starts as a failure
let t_us = run_us
let off_us = run_us
let peak_pct = 100

* wake: the last time outside 1 % of the final value, if the end of the run is inside it
let settled_end = abs(i(vpin)[length(i(vpin)) - 1] - final)
let last_out = -1
let error = abs(i(vpin) - final)
meas tran last_out when error=$&band cross=LAST from=$&rise_time
if final gt full_scale/2
  if settled_end lt band
    if last_out gt rise_time
      let t_us = (last_out - rise_time)*1e6
    end
  end
end

* peak above the final value after EN rises
meas tran peak max i(vpin) from=$&rise_time to=$&run_end
let peak_pct = 100*(peak - final)/final
if peak_pct lt 0
  let peak_pct = 0
end

* off: the last time above 1 % of full scale, if IOUT is below it before EN rises
let off_end = -1
meas tran off_end find i(vpin) at=$&rise_time
let off_band = 0.01*full_scale
let last_on = -1
meas tran last_on when i(vpin)=$&off_band cross=LAST from=$&fall_time to=$&rise_time
if off_end lt off_band
  if off_end gt -off_band
    if last_on gt fall_time
      let off_us = (last_on - fall_time)*1e6
    end
  end
end

let final_ua = final*1e6
echo "final_ua = $&final_ua"
echo "t_us = $&t_us"
echo "peak_pct = $&peak_pct"
echo "off_us = $&off_us"

* waveform kept for the datasheet plot
let range_in_use = (102.4u/full_scale - 1)/7
echo "rise_s $&rise_time" > wake.txt
echo "final_a $&final" >> wake.txt
echo "range $&range_in_use" >> wake.txt
set wr_singlescale
set wr_vecnames = false
wrdata wake.dat i(vpin)
.endc
.end
