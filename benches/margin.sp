baysteer unit headroom at code 255 with IOUT at 0.3 V, trim codes 16 and 31
.param trim=16 code=255
.include benches/macro.inc
.include benches/code_drive.inc
.param tmask={pow(2, floor(code/16)) - 1} bmask={code - 16*floor(code/16)}
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask={tmask} bmask={bmask}
vout iout 0 0.3

* the probed unit sits in segment T0, whose switch carries a whole 6.4 uA group, and the stack's
* bottom device is compared with it;
* V_DSsat is the PSP operating-point value vdss. The probes name devices of the schematic, which
* the extracted array renumbers, so run this bench with --schematic
.control
foreach code 16 31
  alterparam trim = $code
  reset
  op
  let vds_mv = 1e3*@n.xdut.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vds]
  let vdsat_mv = 1e3*@n.xdut.xarray.xunit_06_07.xmb.nsg13_lv_nmos[vdss]
  let margin_mv = vds_mv - vdsat_mv
  let cascode_vds_mv = 1e3*@n.xdut.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vds]
  let cascode_vdsat_mv = 1e3*@n.xdut.xarray.xunit_06_07.xmc.nsg13_lv_nmos[vdss]
  let cascode_margin_mv = cascode_vds_mv - cascode_vdsat_mv
  let switch_vds_mv = 1e3*(v(iout) - v(xdut.d_t0))
  echo "vds{$code}_mv = $&vds_mv"
  echo "vdsat{$code}_mv = $&vdsat_mv"
  echo "margin{$code}_mv = $&margin_mv"
  echo "cascode_vds{$code}_mv = $&cascode_vds_mv"
  echo "cascode_vdsat{$code}_mv = $&cascode_vdsat_mv"
  echo "cascode_margin{$code}_mv = $&cascode_margin_mv"
  echo "switch_vds{$code}_mv = $&switch_vds_mv"
  let stack_vds_mv = 1e3*@n.xdut.xarray.xbias.xmc.nsg13_lv_nmos[vds]
  let stack_vdsat_mv = 1e3*@n.xdut.xarray.xbias.xmc.nsg13_lv_nmos[vdss]
  let stack_margin_mv = stack_vds_mv - stack_vdsat_mv
  let stack_bottom_mv = 1e3*@n.xdut.xarray.xbias.xmb.nsg13_lv_nmos[vds] - vds_mv
  echo "stack_cascode{$code}_mv = $&stack_margin_mv"
  echo "stack_bottom_offset{$code}_mv = $&stack_bottom_mv"
  set stack_margin_$code = "$&stack_margin_mv"
end

* the stack cascode's margin, the lower of the two trim codes
let stack_cascode_mv = $stack_margin_16
if $stack_margin_31 lt $stack_margin_16
  let stack_cascode_mv = $stack_margin_31
end
echo "stack_cascode_mv = $&stack_cascode_mv"
.endc
.end
