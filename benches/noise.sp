baysteer noise: IOUT noise at code 255 into the next stage's diode
.param trim=16
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
xcode t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 code_drive tmask=32767 bmask=15

* the pin current as a voltage, 1 V per A, through a noiseless controlled source
hsense sense 0 vpin 1

* KLU gives wrong .noise results, so the sparse solver is chosen
* the rppd resistors are named one by one below: R_SET, the op-amp's nulling resistor, bias_amp's sense
* resistor and switch_bias's level resistor
.option sparse
.csparam supply={vdd}

.control
* .noise needs an ac magnitude on its input source
alter @vref_source[acmag]=1

* the LED range, then the electrode range as a record; each noise analysis makes two plots
set spectrum = 1
foreach level 0 1
  let range_volts = $level*supply
  alter vrange dc = $&range_volts
  set prefix = ""
  if $level gt 0
    set prefix = "electrode_"
  end

  * density at 1 kHz, the tenth point of the first decade
  noise v(sense) vref_source dec 10 100 10k 1
  setplot noise$spectrum
  let f = frequency
  let total = onoise_spectrum^2
  let rppd = onoise_n.xdut.xvtoi.xstage.xrset.nr1^2 + onoise_n.xdut.xvtoi.xamp.xrz.nr1^2
  + + onoise_n.xdut.xbias_amp.xrs.nr1^2 + onoise_n.xdut.xbias_amp.xrx.nr1^2 + onoise_n.xdut.xswbias.xrx.nr1^2
  if abs(f[10] - 1k) gt 1
    echo "noise: no point at 1 kHz"
    quit 1
  end
  let density_1k_na = sqrt(total[10])*1e9
  let rppd_1k_pct = rppd[10]/total[10]*100
  set density_1k_na = "$&density_1k_na"
  set rppd_1k_pct = "$&rppd_1k_pct"
  let next = $spectrum + 2
  set spectrum = "$&next"

  * 0.1 to 10 Hz, 20 points a decade
  * with equal log steps the band power goes as the mean of S(f) f
  noise v(sense) vref_source dec 20 0.1 10 1
  setplot noise$spectrum
  let total = onoise_spectrum^2
  let rppd = onoise_n.xdut.xvtoi.xstage.xrset.nr1^2 + onoise_n.xdut.xvtoi.xamp.xrz.nr1^2
  + + onoise_n.xdut.xbias_amp.xrs.nr1^2 + onoise_n.xdut.xbias_amp.xrx.nr1^2 + onoise_n.xdut.xswbias.xrx.nr1^2
  let rppd_lf_pct = mean(rppd*frequency)/mean(total*frequency)*100
  set rppd_lf_pct = "$&rppd_lf_pct"
  let next = $spectrum + 1
  setplot noise$&next
  let lf_rms_na = onoise_total*1e9
  let next = $spectrum + 2
  set spectrum = "$&next"

  echo "{$prefix}density_1k_na = $density_1k_na"
  echo "{$prefix}lf_rms_na = $&lf_rms_na"
  echo "{$prefix}rppd_1k_pct = $rppd_1k_pct"
  echo "{$prefix}rppd_lf_pct = $rppd_lf_pct"
end
.endc
.end
