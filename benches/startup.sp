baysteer start-up: VDD ramps from 0, code 255 is loaded before the ramp ends
.param trim=16 ramp=1u static_tmask=0 static_bmask=0 static_until=1n
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_startup.inc
.csparam ramp_end={ramp}

* a second macro at code 255 on a steady supply and the same load gives the DC value, because the
* co-simulation runs once a deck and leaves no room for an operating point of its own; the two
* macros are equal only without mismatch
vdd_dc vdd_dc 0 {vdd}
vdump_dc dump_dc 0 {vdd}
vload_dc load_dc 0 {vdd}
xload_dc out_dc out_dc load_dc load_dc sg13_lv_pmos w=20u l=0.5u ng=4
cload_dc out_dc 0 2p
vpin_dc out_dc iout_dc 0
xcode_dc dc_t14 dc_t13 dc_t12 dc_t11 dc_t10 dc_t9 dc_t8 dc_t7 dc_t6 dc_t5 dc_t4 dc_t3 dc_t2 dc_t1 dc_t0
+ dc_b3 dc_b2 dc_b1 dc_b0 code_drive tmask=32767 bmask=15
xdut_dc vdd_dc 0 vref iout_dc dump_dc trim4 trim3 trim2 trim1 trim0 en range
+ dc_t14 dc_t13 dc_t12 dc_t11 dc_t10 dc_t9 dc_t8 dc_t7 dc_t6 dc_t5 dc_t4 dc_t3 dc_t2 dc_t1 dc_t0
+ dc_b3 dc_b2 dc_b1 dc_b0 baysteer

.control
* time steps follow the ramp, and never exceed 50 ns after it
let tmax = ramp_end/500
if tmax lt 50n
  let tmax = 50n
end
let tstop = ramp_end + 300u
tran $&tmax $&tstop 0 $&tmax

let dc = i(vpin_dc)[0]
echo "dc_a $&dc" > startup.txt
echo "ramp_end_s $&ramp_end" >> startup.txt
set wr_singlescale
set wr_vecnames = false
wrdata startup.dat i(vpin)
.endc
.end
