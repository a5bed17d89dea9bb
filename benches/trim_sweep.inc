* trim pin sources for a DC sweep of the trim code: each bit is taken from the voltage on trim_code, so that
* sweeping vtrim_code steps the trim code with the last solution as the next guess (+0.5 keeps floor off the
* integers). Only the trim bench's DC sweep uses them: in the steps bench's transient at the fast corner the
* same behavioural sources left ngspice stepping for over 20 minutes where static sources took 5.
vtrim_code trim_code 0 {trim}
btrim4 trim4_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/16) - 2*floor((v(trim_code) + 0.5)/32))
btrim3 trim3_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/8) - 2*floor((v(trim_code) + 0.5)/16))
btrim2 trim2_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/4) - 2*floor((v(trim_code) + 0.5)/8))
btrim1 trim1_source 0 v = {vdd}*(floor((v(trim_code) + 0.5)/2) - 2*floor((v(trim_code) + 0.5)/4))
btrim0 trim0_source 0 v = {vdd}*(floor(v(trim_code) + 0.5) - 2*floor((v(trim_code) + 0.5)/2))
