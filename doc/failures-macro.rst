Failures met at the macro level
===============================

The macro benches met the failures below while they were first run on the whole transistor macro. Each is listed with its cause and its fix.

Operating points fell back to gmin stepping
-------------------------------------------

Every operating point of the macro needed dynamic gmin stepping, and each took about 3 s, so the 32 operating points of the trim bench took over 2 minutes a run. Newton iteration from zero did not find the live state of the self-biased reference within its iteration limit, and 400 iterations did not help either. The shared bench fixture now sets ``.nodeset`` values near the live state on VBP, the follower gate and source, VBN and VCAS. The operating points then converge directly, and the trim bench takes about 70 s a run. A node set does not choose the state of the reference where two exist, so the start-up bench, which starts from a supply at 0 V, is what shows that the reference reaches the live state by itself.

With bias_amp in the loop, every operating point of a mismatch sample needed gmin stepping again, and a trim run at tt took about 7 minutes, at fast about 12. Taking bias_amp out of a copy of the deck, with the stack diode-connected, removed every gmin step, so the amplifier's inner nodes were what Newton iteration could not find from the fixture's guesses. The fixture now also sets its tail, mirror, set-point and return nodes, with VH and the dump bus, near their working levels, and the macro's options allow 500 iterations before gmin stepping. A trim run at fast then takes about 50 s with no gmin step. At -20 C every operating point still needs gmin stepping, even from guesses set to the converged values of that corner, and the cause there was not found.

The trim bench still took about 12 minutes a run at slow, since it solved one operating point for each of the 32 trim codes and each one gmin-stepped at -20 C for about 20 s. The bench now sweeps the trim code in one DC analysis: the five trim pins are behavioural sources that take their bits from the voltage of a code source, so each code starts from the last code's solution. Some points of the sweep still fall back to gmin stepping (three to five of them a run at slow, six to eight at tt), and a run took about 1.5 minutes at slow, 3 to 6 minutes at tt and 35 to 50 s at fast in ``signoff sim signoff/baysteer.toml trim`` on 2026-12-26, where the operating points had taken about 12 minutes, 2 minutes and 50 s. Its figures were the same to the printed digits: at slow without mismatch, trim_low 77.4867 %, trim_high 121.107 % and a trim step of 1.40723 % either way, and at slow sample 2 a trim step of 1.43198 %, as in the last sign-off run with operating points. A sweep in eighths of a code, with the pins ramped linearly between adjacent codes, was tried on copies of three of those runs: 110 s and 74 s at tt and 131 s at slow, with one to five gmin steps each. It was not taken, since it made slow longer for a smaller gain at tt. At the crossings ff, 1.08 V, -20 C and fs, -20 C, nearly every point of the sweep still gmin-steps, about 50 s each, so a run there takes close to 30 minutes, against about 13 minutes for operating points of about 24 s each (one tried by hand at fs, -20 C, trim code 16). Larger abstol, vntol or reltol, a 1 TOhm shunt on every node and noopiter did not spare that operating point its gmin stepping. The sweep is kept for CI's three corners, and the crossings' configuration gives its runs twice the time (Records kept outside CI, Crossings of the ranges).

The behavioural trim pin sources were first placed in the shared macro fixture, where every bench met them. The steps bench's transient at the fast corner with IDUMP at 0.6 V then ran for over 20 minutes in a CI run without finishing, where the same deck with static trim pin sources finished in 5.4 minutes (both run by hand on copies of that run's deck). The fixture is now split around its trim pin sources, so that every other bench gets the same netlist as before, in the same order, and only the trim bench takes the behavioural sources (benches/trim_sweep.inc). The sweep's loop first compared with ``<``, which ngspice reads as redirection in a control block (as the start-up bench once did, Design review R20); it compares with ``lt`` now. The bench also prints its figures only when the sweep holds all 32 codes and each point's trim pins carry that code's bits: a copy of a fast-corner run with TRIM1's decode shifted by one code printed an error and no figures.

Bench multiplexer read a parameter as a constant 1
--------------------------------------------------

The first transient benches steered every unit to IOUT at every code. The multiplexer between the static code and the decoder outputs was written as ``v = {dcmode}*v(static) + {1-dcmode}*v(decoder)``, and ngspice pastes a braced expression into a behavioural source without parentheses, so ``{1-dcmode}*v(decoder)`` became ``1 - 0*v(decoder)``. The multiplexer now reads a control voltage, ``v(mode)``, in place of a parameter.

The co-simulation runs once a deck
----------------------------------

An operating point followed by a transient left the decoder dead, with the warning that the co-simulator had 0 inputs and 0 outputs. Icarus refuses to run a VVP simulation a second time ("This VVP simulation has already run and can not be reused"), and every analysis restarts the d_cosim device. Each transient bench now runs one analysis. The settle bench takes its final value from the transient's own operating point, with the static code 128 held until 5 ns, and the start-up bench reads its DC value from a second macro at code 255 on a steady supply.

Comparisons in control blocks
-----------------------------

``>`` and ``<`` redirect a line of an ngspice control block to a file, so ``if tmax < 50n`` and ``while k < edges`` would have tested a wrong value and written stray files. The benches compare with ``gt`` and ``lt``. This was seen first in the decoder bench and corrected in the macro benches before their first run.

Large code steps settled slowly
-------------------------------

With the switch gates driven to VDD, 0 to 255 at tt with IDUMP at VDD was still outside 0.5 LSB at the end of the 400 ns window of the steps bench, and VCAS was 5.6 mV low 300 ns after the edge. A group steered to IDUMP had its drain near 0.75 V, set by the saturated dump switch, and a group steered to IOUT had its drain at IOUT (0.59 V at full scale) through the switch in its linear region. The swing reached VCAS through the overlap capacitance of 256 cascodes, and VCAS recovers through the cascode gate diode in about 1 µs. The switch drivers now pull up to VH from the switch_bias cell, one switch V_GS above a fixed 0.4 V, so the on switch runs saturated on either side and holds the group drain near 0.4 V. The remaining swing is the switch's own drain-induced shift, about 30 mV between IOUT at 0.6 V and IDUMP at VDD. The same step then settled in 132 ns with IDUMP at VDD and 28 ns with IDUMP at 0.6 V, with VCAS 2.2 mV low at 300 ns.

The pull-ups of the drivers were first left at 0.6 µm. From VH they were weaker than from VDD against the same late pull-downs, and the gates crossed at 40 % of VH, where both switches are nearly off. They are 2 µm wide, which puts the crossing at 70 to 79 % of VH over the three corners.

With this drive alone, 0 to 255 at fast with IDUMP at 0.6 V stayed 0.75 LSB above its final value 300 ns after the edge. The 19 switch gates that rise at a full-scale step draw about 0.12 pC from VH, which dipped by 42 mV on its 2.4 pF. The level resistor RX (40 kOhm) sat in series with the replica's 1/g_m, so VH recovered with a time constant of about 130 ns, every group drain followed it as a source follower, and the drains' recharge flowed through the IOUT pin. VH now has 9.6 pF, and a 2.4 pF capacitor across RX takes the resistor out of VH's impedance at the edges. The dip is about 11 mV and the case settles in 25 ns.

That took away a kick that had partly hidden another. With IDUMP at VDD the steps then read 335 ns at tt, 343 ns at slow and 358 ns at fast, 0.6 to 0.7 LSB short 300 ns after 0 to 255, with VBN 0.06 to 0.09 mV and VCAS 2.2 to 3.5 mV low. The switch's drain-induced shift is about 0.04 V/V even at 0.8 um length (28 mV at 0.3 um, 22 mV at 0.8 um between a drain at 0.6 V and at 1.2 V, from a DC sweep of one switch at tt), so a longer switch did not help, and a lower VH level or a wider switch left the same 28 mV. The dump switches now return to IDUMP through one shared cascode (dump_cascode, 10 um by 1 um with its gate on VDD), which holds their drains near 0.67 V at full-scale dump current, close to IOUT's level with the next stage's diode. The worst step is then 34 ns at tt, 230 ns at slow and 32 ns at fast with IDUMP at VDD, and 28, 195 and 26 ns with IDUMP at 0.6 V (``signoff sim signoff/baysteer.toml steps --corner tt,slow,fast``, 2026-12-26, array extracted). The cascode costs IDUMP little range: at code 0 and tt the dump current falls by 0.26 % as IDUMP goes from 1.2 V down to 0.3 V, in a DC sweep run by hand on the compliance bench's netlist.

Diode current after a step to code 0
------------------------------------

The steps bench first judged the current of the next stage's diode. After 255 to 0 that current was still 0.6 LSB above its final value 300 ns after the edge, with IDUMP at VDD and at 0.6 V and with either switch drive. Once the macro stops sinking, the diode discharges its 2 pF in weak inversion, and its current falls as C n U_T / t, about 0.24 µA at 300 ns, whatever the macro does. The bench now judges the current into the IOUT pin, which is the macro's output, and prints the diode's times beside it.

bias_amp: the set point shared the sense resistor's return
----------------------------------------------------------

The first bias_amp returned its sense resistor to the same long NMOS diode that gave the input pair its set point. At tt and 1.08 V the trim bench then read a full scale of 0.5 uA at every trim code. While VBN is low the stack sinks nothing, and all of I_T flows through the sense resistor into that diode, which rose to 0.70 V at 7 uA. The pair's reference input followed it, the tail node reached 1.05 V, and the tail device was left with 30 mV and almost no current to lift VBN. The set point now comes from its own copy of the diode with its own 1 uA, which carries no error current and stays at 0.44 V, so the pair keeps its tail and pulls VBN up whatever the sense node does. The two diodes are equal, so the copy costs no DC error beyond their mismatch.

bias_amp: the stack drain pole sat near the crossover
-----------------------------------------------------

With a 100 kOhm sense resistor and a 1 uA tail, the bias loop crossed over at 816 kHz with 49.6 degrees of phase margin at tt. The stack drain carries about 1 pF, mostly the gates of the trim mirror's on switches (86 um by 1 um), and the resistive path to it (the resistor and the return diode, about 100 kOhm) put that pole near 1.3 MHz. A 50 kOhm resistor and a 0.5 uA tail halve the loop gain, and the loop now crosses over at 460 kHz with 70 degrees at tt on the schematic.
