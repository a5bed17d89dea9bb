V-to-I converter and trim mirror, operating point over the trim codes

vsupref vddref 0 {vdd}
vsuptrim vdd 0 {vdd}
vrefsrc vrefs 0 0.25
rrefsrc vrefs vref 10k

xref vddref 0 vref vbp 0 vddref vtoi
xtrim vdd 0 vbp trim4 trim3 trim2 trim1 trim0 it icas icas icas vdd 0 trim_mirror

* trim code as a voltage, split into bit levels
vcode code 0 16
btrim4 trimsrc4 0 v = {vdd}*floor((v(code) + 0.5)/16)
btrim3 trimsrc3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
btrim2 trimsrc2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
btrim1 trimsrc1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
btrim0 trimsrc0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rtrim4 trimsrc4 trim4 1k
rtrim3 trimsrc3 trim3 1k
rtrim2 trimsrc2 trim2 1k
rtrim1 trimsrc1 trim1 1k
rtrim0 trimsrc0 trim0 1k

* bias generator stand-ins
vitsense it vbn 0
xvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
vicassense icas vcas 0
xvcas vcas vcas 0 0 sg13_lv_nmos w=0.5u l=4u

.include spice/vtoi.spice

.control
op
let iref_ua = 1e6*@n.xref.xstage.xmf.nsg13_lv_nmos[ids]
let it_ua = 1e6*i(vitsense)
let icas_ua = 1e6*i(vicassense)
let opamp_ua = 1e6*(@n.xref.xamp.xm5.nsg13_lv_pmos[ids] + @n.xref.xamp.xm7.nsg13_lv_pmos[ids])
let startup_ua = 1e6*(@n.xref.xstage.xmsu.nsg13_lv_pmos[ids] + @n.xref.xstage.xmsk.nsg13_lv_nmos[ids])
let ref_supply_ua = -1e6*i(vsupref)
let follower_vds_v = v(xref.xstage.df) - v(xref.fb)
let opamp_out_v = v(xref.gate)
let opamp_margin_v = v(vdd) - v(xref.gate)
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print iref_ua it_ua icas_ua opamp_ua startup_ua ref_supply_ua
print follower_vds_v opamp_out_v opamp_margin_v vbn_v vcas_v

* trim code sweep
dc vcode 0 31 1
let itrim = i(vitsense)
let it0_ua = 1e6*itrim[0]
let it16_ua = 1e6*itrim[16]
let it31_ua = 1e6*itrim[31]
let low_pct = 100*itrim[0]/itrim[16]
let high_pct = 100*itrim[31]/itrim[16]
let steps = 100*(itrim[1,31] - itrim[0,30])/itrim[16]
let step_pct = maximum(abs(steps))
let min_step_pct = minimum(steps)
print it0_ua it16_ua it31_ua low_pct high_pct step_pct min_step_pct
.endc
.end
