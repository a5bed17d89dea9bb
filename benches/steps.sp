baysteer steps: 0 to 255, 255 to 0, 192 to 254 and 254 to 192 into the next stage's diode and 2 pF
.param trim=16 dump=vdd
.include benches/macro.inc
.include benches/load.inc
.include benches/stimulus_steps.inc
.csparam supply={vdd} dump_volts={dump} tstep=1n tstop=4.5u readout=300n

* the diode's own times are printed beside the pin's, because after a step to code 0 the diode's
* current falls as C n U_T / t in weak inversion, whatever the macro does
.control
set probes = ( pin diode )
.endc
.include benches/steps_judge.inc
.end
