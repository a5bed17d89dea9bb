baysteer settle: code 127 to 128 into the next stage's diode and 2 pF
.param trim=16 static_tmask=255 static_bmask=0
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_settle.inc

.control
* final value: code 128 held static with the same load
alterparam dcmode = 1
reset
op
let final = i(vdiode)
let lsb = final/128
let vbn = v(xdut.vbn)
let vcas = v(xdut.vcas)
set final = "$&final"
set lsb = "$&lsb"
set vbn_final = "$&vbn"
set vcas_final = "$&vcas"

* 127 settles for 3 us before the edge to 128
alterparam dcmode = 0
reset
tran 0.1n 3.4u 0 1n
let edge = edge_1 + 0.1n
let error = abs(i(vdiode) - $final) - 0.5*$lsb
meas tran inside when error=0 cross=last from=$&edge
let t_ns = (inside - edge)*1e9
if error[length(error) - 1] gt 0
  let t_ns = (time[length(time) - 1] - edge)*1e9
end

let after = edge + 300n
meas tran vbn_after find v(xdut.vbn) at=$&after
meas tran vcas_after find v(xdut.vcas) at=$&after
let vbn_mv = abs(vbn_after - $vbn_final)*1e3
let vcas_mv = abs(vcas_after - $vcas_final)*1e3
let final_ua = $final*1e6
echo "t_ns = $&t_ns"
echo "final_ua = $&final_ua"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
.endc
.end
