baysteer supply: VDD pin current with a 1 MHz clock toggling 127 and 128
.param trim=16 static_tmask=0 static_bmask=0 static_until=1n
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_supply.inc

.control
tran 0.1n 3.05u 0 1n

* two clock periods
meas tran idd avg i(vdd) from=$&edge_1 to=$&edge_3
meas tran iout avg i(vpin) from=$&edge_1 to=$&edge_3
meas tran idump avg i(vdump) from=$&edge_1 to=$&edge_3
let idd_ua = -idd*1e6
let steered_ua = (iout - idump)*1e6
let steered_pct = steered_ua/102.4*100
echo "idd_ua = $&idd_ua"
echo "steered_ua = $&steered_ua"
echo "steered_pct = $&steered_pct"
.endc
.end
