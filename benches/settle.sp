baysteer settle: code 127 to 128 into the next stage's diode and 2 pF
.param trim=16 static_tmask=255 static_bmask=0 static_until=5n
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_settle.inc

.control
* the co-simulation runs once a deck, so the transient's own operating point at the
* static code 128 gives the final value; code 127 then settles for 1.5 us before the edge
tran 0.1n 1.85u 0 1n
let final = i(vdiode)[0]
let lsb = final/128

let edge = edge_1 + 0.1n
let error = abs(i(vdiode) - final) - 0.5*lsb
meas tran inside when error=0 cross=last from=$&edge
let t_ns = (inside - edge)*1e9
if error[length(error) - 1] gt 0
  let t_ns = (time[length(time) - 1] - edge)*1e9
end

* bias excursions 300 ns after the edge
let after = edge + 300n
meas tran vbn_after find v(xdut.vbn) at=$&after
meas tran vcas_after find v(xdut.vcas) at=$&after
let vbn_mv = abs(vbn_after - v(xdut.vbn)[0])*1e3
let vcas_mv = abs(vcas_after - v(xdut.vcas)[0])*1e3
let final_ua = final*1e6
echo "t_ns = $&t_ns"
echo "final_ua = $&final_ua"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"

* waveform kept for the datasheet plot
echo "edge_s $&edge" > settle.txt
echo "final_a $&final" >> settle.txt
set wr_singlescale
set wr_vecnames = false
wrdata settle.dat i(vdiode)
.endc
.end
