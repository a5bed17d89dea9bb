baysteer start-up: VDD ramps from 0 with code 255 on the decoder lines throughout
.param trim=16 ramp=1u
.include benches/macro.inc
.include benches/load.inc
.include benches/stimulus_startup.inc
.csparam ramp_end={ramp}

* every decoder line follows VDD through 1 kOhm, so code 255 is loaded long before the ramp ends;
* the decoder itself is left out, because its co-simulation loses its inputs after an operating point
rline_t14 vdd t14 1k
rline_t13 vdd t13 1k
rline_t12 vdd t12 1k
rline_t11 vdd t11 1k
rline_t10 vdd t10 1k
rline_t9 vdd t9 1k
rline_t8 vdd t8 1k
rline_t7 vdd t7 1k
rline_t6 vdd t6 1k
rline_t5 vdd t5 1k
rline_t4 vdd t4 1k
rline_t3 vdd t3 1k
rline_t2 vdd t2 1k
rline_t1 vdd t1 1k
rline_t0 vdd t0 1k
rline_b3 vdd b3 1k
rline_b2 vdd b2 1k
rline_b1 vdd b1 1k
rline_b0 vdd b0 1k

.control
* the DC value from the operating point at the full supply, which the supply source gives as its dc
* value, in the same circuit and mismatch sample as the ramp
op
let dc = i(vpin)
set dc_value = "$&dc"

* time steps follow the ramp, and never exceed 50 ns after it
let tmax = ramp_end/500
if tmax lt 50n
  let tmax = 50n
end
let tstop = ramp_end + 300u
tran $&tmax $&tstop 0 $&tmax

echo "dc_a $dc_value" > startup.txt
echo "ramp_end_s $&ramp_end" >> startup.txt
set wr_singlescale
set wr_vecnames = false
wrdata startup.dat i(vpin)
.endc
.end
