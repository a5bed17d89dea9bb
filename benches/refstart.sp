V-to-I converter start-up on a supply ramp

.param ramp=1u
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* the reference is up before the supply ramp starts
vrefsrc vrefs 0 0.25
rrefsrc vrefs vref 10k

xref vdd 0 vref vbp 0 vdd vtoi
xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 it icas icas icas vdd 0 trim_mirror

* trim code 16
rtrim4 vdd trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* bias generator stand-ins
xvbn it it 0 0 sg13_lv_nmos w=2u l=2u
xvcas icas icas 0 0 sg13_lv_nmos w=0.5u l=4u

.include spice/vtoi.spice

.control
save @n.xref.xstage.xmf.nsg13_lv_nmos[ids]
op
let iref_dc_ua = 1e6*@n.xref.xstage.xmf.nsg13_lv_nmos[ids]
print iref_dc_ua
set iref_dc = "$&iref_dc_ua"

* 1 us ramp, then 1 ms ramp, each with a step from its ramp
tran 2n 301u 0 50n
let iref = 1e6*@n.xref.xstage.xmf.nsg13_lv_nmos[ids]
* ngspice's meas loses its window after a reset, so the final value is averaged by hand
let window = time ge 251u
let ramp_1u_final_ua = mean(iref*window)/mean(window)
let outside = abs(iref/$iref_dc - 1) gt 0.01
let t_1u_us = 1e6*maximum(time*outside) - 1
if t_1u_us lt 0
  let t_1u_us = 0
end
if ramp_1u_final_ua lt 0.5*$iref_dc
  let t_1u_us = 300
end
let ramp_1u_peak_ua = maximum(iref)
print ramp_1u_final_ua ramp_1u_peak_ua t_1u_us

alterparam ramp=1m
reset
tran 2u 1.3m 0 2u
let iref = 1e6*@n.xref.xstage.xmf.nsg13_lv_nmos[ids]
let window = time ge 1.251m
let ramp_1m_final_ua = mean(iref*window)/mean(window)
let outside = abs(iref/$iref_dc - 1) gt 0.01
let t_1m_us = 1e6*maximum(time*outside) - 1000
if t_1m_us lt 0
  let t_1m_us = 0
end
if ramp_1m_final_ua lt 0.5*$iref_dc
  let t_1m_us = 300
end
let ramp_1m_peak_ua = maximum(iref)
print ramp_1m_final_ua ramp_1m_peak_ua t_1m_us
.endc
.end
