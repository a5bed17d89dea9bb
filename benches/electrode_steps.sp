baysteer electrode steps: 0 to 255, 255 to 0, 192 to 254 and 254 to 192 with RANGE high into the electrode
.param trim=16 dump=vdd
.include benches/macro.inc
.param range=1
.include benches/stimulus_electrode_steps.inc

* electrode: a Randles cell, 1 kOhm in series with 10 kOhm and 10 nF in parallel, returned to 1.0 V
velectrode electrode 0 1.0
rcharge electrode cell 10k
cdouble electrode cell 10n
rsolution cell out 1k

* pin current, read through 0 V
vpin out iout 0
.csparam supply={vdd} dump_volts={dump} tstep=4n tstop=9.6u readout=1u

.control
set probes = ( pin )
.endc
.include benches/steps_judge.inc
.end
