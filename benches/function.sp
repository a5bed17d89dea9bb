baysteer function: a clocked code sequence through the decoder
.param trim=16 static_tmask=0 static_bmask=0 static_until=1n
.include benches/macro.inc
.include benches/load.inc
.include benches/code_drive.inc
.include benches/decoder.inc
.include benches/decoder_drive.inc
.include benches/stimulus_function.inc

.control
let last = edges - 1
let stop = edge_$&last + 500n
* each code is read as a mean over 40 ns, so 5 ns steps are fine between the decoder's own events
tran 0.1n $&stop 0 5n

* pin current over the last 40 ns of each code
let currents = vector(edges)
let codes = vector(edges)
let k = 0
while k lt edges
  let start = edge_$&k + 450n
  let end = edge_$&k + 490n
  meas tran sample avg i(vpin) from=$&start to=$&end
  let currents[$&k] = sample
  let codes[$&k] = code_$&k
  let sample_ua = sample*1e6
  let code = codes[$&k]
  echo "iout_ua_$&code = $&sample_ua"
  let k = k + 1
end

* endpoint fit; the sequence starts at code 0 and ends at 255
let zero = currents[0]
let full = currents[edges - 1]
let lsb = (full - zero)/255
let fs_ua = lsb*256*1e6
let error = abs((currents - zero)/lsb - codes)
let error_lsb = vecmax(error)
echo "fs_ua = $&fs_ua"
echo "error_lsb = $&error_lsb"
.endc
.end
