* baysteer macro: reference, trim, source array, switch drivers and switches
.subckt baysteer VDD VSS VREF IOUT IDUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN RANGE
+ T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0

* power-down drive: en_b and en_buffered from EN through two kit inverters. SPICE names ignore case,
* so no inner net may be called en
xinv_en_b en_b EN VDD VSS sg13g2_inv_1
xinv_en en_buffered en_b VDD VSS sg13g2_inv_1

* the switch cells' feet have an inverter of their own, apart from the bias blocks' power-down line
xinv_foot en_foot en_b VDD VSS sg13g2_inv_1

* reference and trim
xvtoi VDD VSS VREF vbp en_b en_buffered vtoi
xtrim VDD VSS vbp TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 it icas vcas cas_diode en_buffered en_b trim_mirror

* electrode range: with RANGE high an eighth of i_t and 3/8 of i_cas reach the array
xrange VDD VSS it icas stack_drain vcas RANGE range_divider

* unit array with its bias generator, whose reference stack is regulated by bias_amp
xbias_amp VDD VSS vbp stack_drain vbn en_b RANGE bias_amp
xarray vbn vcas stack_drain VSS cas_diode d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14
+ d_b0 d_b1 d_b2 d_b3 d_dump source_array

* decoder output buffers
xbuf_t0 sel_t0 T0 VDD VSS sg13g2_buf_2
xbuf_t1 sel_t1 T1 VDD VSS sg13g2_buf_2
xbuf_t2 sel_t2 T2 VDD VSS sg13g2_buf_2
xbuf_t3 sel_t3 T3 VDD VSS sg13g2_buf_2
xbuf_t4 sel_t4 T4 VDD VSS sg13g2_buf_2
xbuf_t5 sel_t5 T5 VDD VSS sg13g2_buf_2
xbuf_t6 sel_t6 T6 VDD VSS sg13g2_buf_2
xbuf_t7 sel_t7 T7 VDD VSS sg13g2_buf_2
xbuf_t8 sel_t8 T8 VDD VSS sg13g2_buf_2
xbuf_t9 sel_t9 T9 VDD VSS sg13g2_buf_2
xbuf_t10 sel_t10 T10 VDD VSS sg13g2_buf_2
xbuf_t11 sel_t11 T11 VDD VSS sg13g2_buf_2
xbuf_t12 sel_t12 T12 VDD VSS sg13g2_buf_2
xbuf_t13 sel_t13 T13 VDD VSS sg13g2_buf_2
xbuf_t14 sel_t14 T14 VDD VSS sg13g2_buf_2
xbuf_b0 sel_b0 B0 VDD VSS sg13g2_buf_2
xbuf_b1 sel_b1 B1 VDD VSS sg13g2_buf_2
xbuf_b2 sel_b2 B2 VDD VSS sg13g2_buf_2
xbuf_b3 sel_b3 B3 VDD VSS sg13g2_buf_2

* switch drive level, a switch v_gs above 0.4 V
xswbias VDD VSS vbp vh en_b switch_bias

* steering switches, one a group
xsw_t0 sel_t0 d_t0 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t1 sel_t1 d_t1 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t2 sel_t2 d_t2 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t3 sel_t3 d_t3 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t4 sel_t4 d_t4 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t5 sel_t5 d_t5 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t6 sel_t6 d_t6 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t7 sel_t7 d_t7 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t8 sel_t8 d_t8 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t9 sel_t9 d_t9 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t10 sel_t10 d_t10 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t11 sel_t11 d_t11 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t12 sel_t12 d_t12 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t13 sel_t13 d_t13 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_t14 sel_t14 d_t14 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_b0 sel_b0 d_b0 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_b1 sel_b1 d_b1 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_b2 sel_b2 d_b2 IOUT dump vh VDD VSS en_b en_foot switch_cell
xsw_b3 sel_b3 d_b3 IOUT dump vh VDD VSS en_b en_foot switch_cell

* the dump unit's switch is held low, so its drain sees the same node as every group
xsw_dump VSS d_dump IOUT dump vh VDD VSS en_b en_foot switch_cell

* the dump bus returns to IDUMP through a cascode, which holds it near IOUT's level with IDUMP at 0.6 V
* or above (with IDUMP at 0.3 V the cascode runs in triode and the bus follows IDUMP)
xdump_cascode VDD VSS IDUMP dump en_buffered dump_cascode

* wire loads, about 400 um of Metal3 from the switch row to each pin and along the row
xwire_iout IOUT VSS cparasitic C=40f
xwire_idump IDUMP VSS cparasitic C=40f
xwire_dump dump VSS cparasitic C=20f
xwire_vh vh VSS cparasitic C=40f
.ends
