switch cell driver crossing and group drain dip, one 6.4 uA group
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdump dump 0 {vdd}
vout out 0 0.3

* select edges through the kit buffer
vin in 0 pulse(0 {vdd} 5n 50p 50p 20n 40n)
xbuf sel in vdd 0 sg13g2_buf_2

* group stand-in: a 16-unit segment's current and drain wire
igroup d 0 6.4u
xwire d 0 cparasitic C=190f

xsw sel d out dump vdd 0 switch_cell

.control
tran 1p 60n
meas tran t_rise when v(xsw.gate_out)=v(xsw.gate_dump) cross=1
meas tran t_fall when v(xsw.gate_out)=v(xsw.gate_dump) cross=2
meas tran v_rise find v(xsw.gate_out) at=t_rise
meas tran v_fall find v(xsw.gate_out) at=t_fall
meas tran d_low min v(d) from=4n to=24n
meas tran d_on find v(d) at=24n
let supply = v(vdd)[0]
let cross_rise_pct = 100 * v_rise / supply
let cross_fall_pct = 100 * v_fall / supply
let d_dip_mv = 1e3 * (d_on - d_low)
echo "cross_rise_pct = $&cross_rise_pct"
echo "cross_fall_pct = $&cross_fall_pct"
echo "d_dip_mv = $&d_dip_mv"
.endc
.end
