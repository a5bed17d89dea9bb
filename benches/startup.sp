baysteer start-up: VDD ramps from 0, code 255 is loaded before the ramp ends
.param trim=16 ramp=1u static_tmask=32767 static_bmask=15
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_startup.inc
.csparam ramp_end={ramp}

.control
* settled current at code 255 with the same load
alterparam dcmode = 1
reset
op
let dc = i(vpin)
echo "dc_a $&dc" > startup.txt
echo "ramp_end_s $&ramp_end" >> startup.txt

* time steps follow the ramp, and never exceed 50 ns after it
alterparam dcmode = 0
reset
let tmax = ramp_end/500
if tmax lt 50n
  let tmax = 50n
end
let tstop = ramp_end + 300u
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames = false
wrdata startup.dat i(vpin)
.endc
.end
