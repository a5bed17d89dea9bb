* the steps benches' control block: operating points at the final codes, the transient and the
* settling times. The deck sets probes (the currents judged first, then the ones printed beside),
* and its stimulus and .csparam lines set the edges, tstep, tstop and the time of the error readout.
* Variables are written {$name} here: in an included file ngspice takes a bare $ after a blank
* as the start of a comment.
.control
* IDUMP's return, VDD or a fixed level
alter vdump dc = {$&dump_volts}

* operating points at the final codes of the judged steps, before the transient; the hold sources
* add each code to the stepped lines, which stand at code 0 until the first edge
set judged = ( 0 1 3 4 )
foreach index {$judged}
  let code = code_{$index}
  let segments = floor(code/16)
  let bits = code - 16*segments
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = supply*({$k} lt segments)
    alter vhold_t{$k} dc = {$&level}
  end
  let weight = 1
  foreach k 0 1 2 3
    let level = supply*(floor(bits/weight) - 2*floor(bits/(2*weight)))
    alter vhold_b{$k} dc = {$&level}
    let weight = 2*weight
  end
  op
  if code eq 255
    let full_scale = i(vpin)*256/255
    let vbn_top = v(xdut.vbn)
    let vcas_top = v(xdut.vcas)
    set full_scale = "$&full_scale"
    set vbn_top = "$&vbn_top"
    set vcas_top = "$&vcas_top"
  end
end
let found = {$?full_scale}
if found eq 0
  echo "error: no operating point at code 255"
  quit 1
end

* the transient starts from its own operating point at code 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vhold_t{$k} dc = 0
end
foreach k 0 1 2 3
  alter vhold_b{$k} dc = 0
end
* the grid source sets the steps in each window, and at most 20 ns between
tran {$&tstep} {$&tstop} 0 20n

* time from the middle of each edge until the current stays within 0.5 LSB of its final code's
* operating point (op1 to op4, in the order of the judged steps), for each probe
let band = {$full_scale}/512
let worst = 0
let judged_count = 0
set position = 0
foreach index {$judged}
  let position = {$position} + 1
  set position = "$&position"
  let start = edge_{$index}
  let stop = start + window
  let inside = (time ge start)*(time le stop)
  let from_code = from_{$index}
  let code = code_{$index}
  let first = 1
  foreach probe {$probes}
    let final_point = op{$position}.v{$probe}#branch
    set final = "$&final_point"
    let error = abs(i(v{$probe}) - {$final}) - band
    let outside = inside*(error gt 0)
    let last_outside = vecmax(outside*time)
    let settled = 0
    if last_outside ge stop
      let settled = window
    else
      if last_outside gt 0
        let later = inside*(time gt last_outside)
        let settled = vecmin(later*time + (1 - later)*stop) - start - 0.1n
      end
    end
    let t_ns = settled*1e9
    let after = start + 0.1n + readout
    meas tran current_after find i(v{$probe}) at={$&after}
    let error_lsb = (current_after - {$final})/({$full_scale}/256)
    if first eq 1
      if t_ns gt worst
        let worst = t_ns
      end
      let judged_count = judged_count + 1
      echo "t_{$&from_code}_{$&code}_ns = $&t_ns"
      echo "error_{$&from_code}_{$&code}_lsb = $&error_lsb"
    else
      echo "{$probe}_t_{$&from_code}_{$&code}_ns = $&t_ns"
    end
    let first = 0
  end
end
if judged_count ne 4
  echo "error: $&judged_count of the 4 steps were judged; no figures"
  quit 1
end
let full_scale_ua = {$full_scale}*1e6
echo "t_ns = $&worst"
echo "full_scale_ua = $&full_scale_ua"

* bias at the readout time after the step to 255, against the operating point at 255
let after = edge_0 + 0.1n + readout
meas tran vbn_after find v(xdut.vbn) at={$&after}
meas tran vcas_after find v(xdut.vcas) at={$&after}
let vbn_mv = (vbn_after - {$vbn_top})*1e3
let vcas_mv = (vcas_after - {$vcas_top})*1e3
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"

* the step from code 0 kept for the datasheet plot
let final_255 = op1.vpin#branch
set final_255 = "$&final_255"
echo "edge_s $&edge_0" > steps.txt
echo "final_a $final_255" >> steps.txt
echo "full_scale_a $full_scale" >> steps.txt
set wr_singlescale
set wr_vecnames = false
wrdata steps.dat i(vpin)
.endc
