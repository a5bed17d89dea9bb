V-to-I loop gain, broken at the follower gate

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.25
rrefsrc vrefs vref 10k

xamp vdd 0 vref fb gate vbp 0 opamp
xstage vdd 0 gatex fb vbp 0 vdd vi_stage
xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 it icas icas cas_diode vdd 0 trim_mirror

* series injection: the follower gate is a far higher impedance than the op-amp output up to the crossover
vbreak gatex gate dc 0 ac 1

* trim code 16
vtrimhi trimhi 0 {vdd}
rtrim4 trimhi trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* next stage: the unit array with its regulated bias generator, group drains held where IOUT sits
vdrain drain 0 0.6
xbias_amp vdd 0 vbp it vbn 0 0 bias_amp
xarray vbn icas it 0 cas_diode drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain drain source_array

.control
op
ac dec 40 10 1g
let loopgain = -v(gate)/v(gatex)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_hz when gain_db=0
meas ac dc_gain_db find gain_db at=10
meas ac phase_at_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
print pm_deg
.endc
.end
