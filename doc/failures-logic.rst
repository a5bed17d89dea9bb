Failures met on the decoder and the product scripts
===================================================

The decoder, its testbenches and flow, and the Python post scripts met the failures below while they were brought up. Each one is listed with its cause and the fix that was made.

Icarus refused a part-select in always_comb
-------------------------------------------

The first decoder built the thermometer code in an ``always_comb`` loop that compared ``code[7:4]`` with the loop index. Icarus 13 compiled it with the message "constant selects in always_* processes are not fully supported" and made the process sensitive to the whole code. The thermometer lines are now continuous assignments in a generate loop, which Icarus, Verilator (lint) and Yosys accept without a message.

Timescale inherited by the decoder
----------------------------------

Icarus needs a timescale for d_cosim, and the wrapper module carries it. The decoder source has none, so Icarus warned that it inherited the wrapper's timescale. The wrapper is compiled first on purpose, and the ``cosim`` target passes ``-Wno-timescale`` to silence this warning alone.

Comparisons in the control block wrote files
--------------------------------------------

The first run of the decoder testbench counted all 190 checked outputs as mismatches. In the ngspice control language, ``>`` and ``<`` on a command line redirect its output, so ``let got = v(dt0)[idx] > threshold`` stored the raw voltage and wrote a file named ``threshold`` in the run folder. The testbench now compares with ``gt``, ``lt`` and ``ne``, and a comment in the deck says why.

Indexed vector in echo
----------------------

``echo $&sample[i]`` failed with "no such variable", and signoff rejected the run because of the ngspice error. The sample time is now copied to a plain vector before it is printed.

Expected settling time of a short run
-------------------------------------

A start-up test of a run that ends 60 us after the ramp expected the settling time of an ideal exponential with a 2 us time constant, and the script returned a value 41 ns shorter. The final value is the mean over the last 50 us, which then still contains 0.02 % of the exponential tail, so the band moved and the script was right. The test now uses a 1 us time constant, whose tail is negligible within that window.

Power grid of the first floorplan
---------------------------------

The first flow run asked for 35 % core utilisation, which gave a core 52.92 um wide. The platform's power grid stopped with PDN-0185, because its TopMetal2 straps at a 13.6 um offset need about 54 um. The core utilisation is now 30 %, which gives a core of 59 um, and the grid is the platform's own.

Figures named with the bench
----------------------------

The first logic bench printed ``logic.failures = 0`` and the like, and signoff found no figure, because it adds the bench name itself. The testbench and the flow script now print bare names (``failures = 0``), which signoff reads as logic.failures and flow.violations.
