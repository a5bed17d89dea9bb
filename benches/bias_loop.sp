bias_amp loop gain, broken at VBN between the amplifier and the array
.include spice/vtoi.spice

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 0.25
rrefsrc vrefs vref 10k

xref vdd 0 vref vbp 0 vdd vtoi
xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 it icas vcas cas_diode vdd 0 trim_mirror
xrange vdd 0 it icas stack_drain vcas range range_divider
xamp vdd 0 vbp stack_drain vbn_amp 0 range bias_amp

* range=1 selects the electrode range, through 1 kOhm like the trim pins
.param range=0
vrange range_source 0 {vdd*range}
rrange range_source range 1k

* trim code 16
vtrimhi trimhi 0 {vdd}
rtrim4 trimhi trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* the amplifier's output is of high impedance and VBN's load is capacitive, so neither a series
* voltage nor a shunt current alone gives the loop gain. Both are injected in turn (Tian's method).
vinject vbn_amp vbn dc 0 ac 0
iinject 0 vbn_amp dc 0 ac 0

* the unit array with its bias generator, group drains held where IOUT sits
vdrain drain 0 0.6
xarray vbn vcas stack_drain 0 cas_diode drain drain drain drain drain drain drain drain drain drain drain drain drain drain drain
+ drain drain drain drain drain source_array

.nodeset v(vbn)=0.22 v(vcas)=0.35 v(stack_drain)=0.44

.control
op
let supply_ua = -1e6*i(vsupply)
let stack_drain_mv = 1e3*v(stack_drain)
alter vinject ac = 1
alter iinject ac = 0
ac dec 40 10 100meg
let v_voltage = v(vbn_amp)
let i_voltage = i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 10 100meg
let loopgain = -1/(1 - 1/(2*(ac1.i_voltage*v(vbn_amp) - ac1.v_voltage*i(vinject)) + ac1.v_voltage + i(vinject)))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_hz when gain_db=0
meas ac dc_gain_db find gain_db at=10
meas ac phase_at_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1e3
print pm_deg ugf_khz dc_gain_db
.endc
.end
