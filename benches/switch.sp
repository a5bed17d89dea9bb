switch cell driver crossing and group drain dip, one 6.4 uA group
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/vtoi.spice

vdd vdd 0 {vdd}
vdump dump 0 {vdd}
vout out 0 0.3

* drive level from the macro's own reference and switch bias
vref_source vref_source 0 0.25
rref vref_source vref 10k
xvtoi vdd 0 vref vbp 0 vdd vtoi
xswbias vdd 0 vbp vh 0 switch_bias
.nodeset v(vbp)=0.72 v(xvtoi.gate)=0.52 v(xvtoi.fb)=0.25

* select edges through the kit buffer
vin in 0 pulse(0 {vdd} 5n 50p 50p 20n 40n)
xbuf sel in vdd 0 sg13g2_buf_2

* group stand-in: a 16-unit segment's current and drain wire
igroup d 0 6.4u
xwire d 0 cparasitic C=190f

xsw sel d out dump vh vdd 0 0 vdd switch_cell

.control
tran 1p 60n
meas tran t_rise when v(xsw.gate_out)=v(xsw.gate_dump) cross=1
meas tran t_fall when v(xsw.gate_out)=v(xsw.gate_dump) cross=2
meas tran v_rise find v(xsw.gate_out) at=t_rise
meas tran v_fall find v(xsw.gate_out) at=t_fall
meas tran d_low min v(d) from=4n to=24n
meas tran d_on find v(d) at=24n
let high = v(vh)[0]
let cross_rise_pct = 100 * v_rise / high
let cross_fall_pct = 100 * v_fall / high
let d_dip_mv = 1e3 * (d_on - d_low)
let vds_mv = 1e3 * (v(out)[0] - d_on)
echo "cross_rise_pct = $&cross_rise_pct"
echo "cross_fall_pct = $&cross_fall_pct"
echo "d_dip_mv = $&d_dip_mv"
echo "vds_mv = $&vds_mv"
echo "vh = $&high"
.endc
.end
