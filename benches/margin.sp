unit headroom at code 255 with the output at 0.3 V, trim codes 16 and 31
.include spice/source_array.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdump dump 0 {vdd}
vout out 0 0.3

* trim mirror stand-ins
it 0 vbn 6.4u
icas 0 vcas 2u

xarray vbn vcas 0 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 d_dump source_array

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

* The probed unit sits in segment T0, whose switch carries a whole 6.4 uA
* group. V_DSsat is the PSP operating-point value vdss. The sigma estimate
* takes the kit's 3.9 mV um for sg13_lv_nmos on the 5 x 7.5 um bottom device,
* and the spread is that of all 256 units, which only a mismatch run fills.
.control
op
let vds16_mv = 1e3 * @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vds]
let vdsat16_mv = 1e3 * @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vdss]
let margin16_mv = vds16_mv - vdsat16_mv
let cas_vds16_mv = 1e3 * @n.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vds]
let cas_vdsat16_mv = 1e3 * @n.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vdss]
let sw_vds16_mv = 1e3 * (v(out) - v(d_t0))
echo "vds16_mv = $&vds16_mv"
echo "vdsat16_mv = $&vdsat16_mv"
echo "margin16_mv = $&margin16_mv"
echo "cas_vds16_mv = $&cas_vds16_mv"
echo "cas_vdsat16_mv = $&cas_vdsat16_mv"
echo "sw_vds16_mv = $&sw_vds16_mv"

alter it dc = 7.75u
op
let vds31_mv = 1e3 * @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vds]
let vdsat31_mv = 1e3 * @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vdss]
let margin31_mv = vds31_mv - vdsat31_mv
let cas_vds31_mv = 1e3 * @n.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vds]
let cas_vdsat31_mv = 1e3 * @n.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vdss]
let sw_vds31_mv = 1e3 * (v(out) - v(d_t0))
echo "vds31_mv = $&vds31_mv"
echo "vdsat31_mv = $&vdsat31_mv"
echo "margin31_mv = $&margin31_mv"
echo "cas_vds31_mv = $&cas_vds31_mv"
echo "cas_vdsat31_mv = $&cas_vdsat31_mv"
echo "sw_vds31_mv = $&sw_vds31_mv"

* matching and load of the bias line at code 16
alter it dc = 6.4u
op
let bottom_gm_id = @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[gm] / @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[ids]
let sigma_est_pct = 100 * bottom_gm_id * 3.9e-3 / sqrt(5 * 7.5)
echo "gm_id = $&bottom_gm_id"
echo "sigma_est_pct = $&sigma_est_pct"

let ids = vector(256)
let k = 0
foreach row 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach col 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let ids[k] = @n.xarray.xunit_{$row}_{$col}.xmb.nsg13_lv_nmos[ids]
    let k = k + 1
  end
end
let spread_pct = 100 * sqrt(mean((ids - mean(ids))^2)) / mean(ids)
echo "unit_spread_pct = $&spread_pct"

let vbn_cap_pf = 1e12 * (256 * @n.xarray.xunit_06_07.xmb.nsg13_lv_nmos[cgg] + @n.xarray.xbias.xmb.nsg13_lv_nmos[cgg] + 234e-15)
let ref_vds_mv = 1e3 * v(xarray.xbias.mid)
echo "vbn_cap_pf = $&vbn_cap_pf"
echo "ref_vds_mv = $&ref_vds_mv"
.endc
.end
