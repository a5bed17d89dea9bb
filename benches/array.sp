source array with its switches at code 255, output swept from 1.0 V to 0.3 V
.include spice/source_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, output and dump held by their own sources
vdd vdd 0 {vdd}
vdump dump 0 {vdd}
vout out 0 1.0

* trim mirror stand-ins at trim code 16
it 0 vbn 6.4u
icas 0 vcas 2u

xarray vbn vcas 0 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 d_dump source_array

* every group steered to the output, the dump unit to the dump
xbuf_t0 sel_t0 vdd vdd 0 sg13g2_buf_2
xsw_t0 sel_t0 d_t0 out dump vdd 0 switch_cell
xbuf_t1 sel_t1 vdd vdd 0 sg13g2_buf_2
xsw_t1 sel_t1 d_t1 out dump vdd 0 switch_cell
xbuf_t2 sel_t2 vdd vdd 0 sg13g2_buf_2
xsw_t2 sel_t2 d_t2 out dump vdd 0 switch_cell
xbuf_t3 sel_t3 vdd vdd 0 sg13g2_buf_2
xsw_t3 sel_t3 d_t3 out dump vdd 0 switch_cell
xbuf_t4 sel_t4 vdd vdd 0 sg13g2_buf_2
xsw_t4 sel_t4 d_t4 out dump vdd 0 switch_cell
xbuf_t5 sel_t5 vdd vdd 0 sg13g2_buf_2
xsw_t5 sel_t5 d_t5 out dump vdd 0 switch_cell
xbuf_t6 sel_t6 vdd vdd 0 sg13g2_buf_2
xsw_t6 sel_t6 d_t6 out dump vdd 0 switch_cell
xbuf_t7 sel_t7 vdd vdd 0 sg13g2_buf_2
xsw_t7 sel_t7 d_t7 out dump vdd 0 switch_cell
xbuf_t8 sel_t8 vdd vdd 0 sg13g2_buf_2
xsw_t8 sel_t8 d_t8 out dump vdd 0 switch_cell
xbuf_t9 sel_t9 vdd vdd 0 sg13g2_buf_2
xsw_t9 sel_t9 d_t9 out dump vdd 0 switch_cell
xbuf_t10 sel_t10 vdd vdd 0 sg13g2_buf_2
xsw_t10 sel_t10 d_t10 out dump vdd 0 switch_cell
xbuf_t11 sel_t11 vdd vdd 0 sg13g2_buf_2
xsw_t11 sel_t11 d_t11 out dump vdd 0 switch_cell
xbuf_t12 sel_t12 vdd vdd 0 sg13g2_buf_2
xsw_t12 sel_t12 d_t12 out dump vdd 0 switch_cell
xbuf_t13 sel_t13 vdd vdd 0 sg13g2_buf_2
xsw_t13 sel_t13 d_t13 out dump vdd 0 switch_cell
xbuf_t14 sel_t14 vdd vdd 0 sg13g2_buf_2
xsw_t14 sel_t14 d_t14 out dump vdd 0 switch_cell
xbuf_b0 sel_b0 vdd vdd 0 sg13g2_buf_2
xsw_b0 sel_b0 d_b0 out dump vdd 0 switch_cell
xbuf_b1 sel_b1 vdd vdd 0 sg13g2_buf_2
xsw_b1 sel_b1 d_b1 out dump vdd 0 switch_cell
xbuf_b2 sel_b2 vdd vdd 0 sg13g2_buf_2
xsw_b2 sel_b2 d_b2 out dump vdd 0 switch_cell
xbuf_b3 sel_b3 vdd vdd 0 sg13g2_buf_2
xsw_b3 sel_b3 d_b3 out dump vdd 0 switch_cell
xsw_dump 0 d_dump out dump vdd 0 switch_cell

.control
dc vout 0.3 1.0 0.01
let iout = -i(vout)
let idump = -i(vdump)
let last = length(iout) - 1
let full = iout[last] * 256 / 255
let total = iout[last] + idump[last]
let drop = 100 * (full - iout * 256 / 255) / full
let fs_ua = 1e6 * full
let sum_ua = 1e6 * total
let fs_low_ua = 1e6 * iout[0] * 256 / 255
let drop_pct = vecmax(drop)
let vbn_mv = 1e3 * v(vbn)[last]
let vcas_mv = 1e3 * v(vcas)[last]
echo "fs_ua = $&fs_ua"
echo "sum_ua = $&sum_ua"
echo "fs_low_ua = $&fs_low_ua"
echo "drop_pct = $&drop_pct"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
.endc
.end
