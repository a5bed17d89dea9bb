* macro with its supplies, reference and trim drive, with the trim pins held at the bits of trim; the
* trim bench puts benches/trim_sweep.inc in place of the trim pin sources, between the same two parts
.include benches/macro_supplies.inc

* trim pins through 1 kOhm
vtrim4 trim4_source 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3_source 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2_source 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1_source 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0_source 0 {vdd*(trim - 2*floor(trim/2))}
.include benches/macro_dut.inc
