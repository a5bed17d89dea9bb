Design failures of the electrode range
======================================

The electrode range divides every unit current by 8 with the range divider between the trim mirror and the array. The failures below were met while it was sized, in plain ngspice runs of the macro and of the bias loop testbench at the three corners, at code 255 and trim code 16.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With its wells on the common source, the splitter took the bias loop's phase margin in the LED range from 70 to 21 degrees at tt.
     - In the LED range the bypass ties the common source to the stack drain, and the splitter's gates sit at VDD, so the gate and well capacitance of eight 8 um by 40 um devices (tens of pF) loaded the stack drain, the loop's second pole.
     - The splitter's wells are on VDD. Its gate capacitance then lies between VDD and VDD in the LED range, and the body effect gives the branches about 0.1 V more drain room in the electrode range. The bypass is 4 um by 0.5 um, which drops 14 mV.
   * - The split was 2 to 5 % off with the dump diode of the first cut.
     - The splitter's gates are at VSS, so its drains keep only about 15 mV above the knee, where a branch's current still follows its drain. The dump stood 17 to 32 mV above the stack drain, and the kept branch carried 0.6 to 1 % more than its eighth with the wells on VDD, 2.4 to 5.3 % with them on the common source.
     - The dump diode is six copies of bias_amp's set point diode, each near that diode's current at trim code 16, so the dump follows the stack drain's set point over the corners. The split is then within 0.2 % of an eighth.
   * - The electrode full scale was 1.2 % over an eighth of the LED full scale at tt and 8.9 % at fast, with the split exact.
     - bias_amp's sense resistor carries the amplifier's systematic offset as a current into the stack drain. With its mirror load at w/l 1, the offset followed VBN, which falls by 80 to 95 mV with RANGE high and reaches 45 mV at ff and 85 C, where the load runs out of saturation. The stack drain then sat 1.8 mV (tt) to 13.9 mV (fast) under the set point, and 10 to 66 nA ran into the stack, a share 8 times larger of the stack's current in the electrode range.
     - The mirror load is 32 um by 4 um, in weak inversion, so its gate sits near the electrode range's VBN and the offset there is under 0.5 mV at tt and slow. The offset in the LED range grows to 3.3 mV at tt and 22 mV at fast, 0.2 % and 1.8 % of the LED full scale, which the trim takes up. The bias loop's phase margin in the LED range fell from 70.3 to 63.1 degrees at tt, and to 59.3 degrees at slow.
   * - The first shared judging code of the steps benches printed t_ns = 0.
     - In a file that ngspice reads through .include, a bare variable after a blank is taken as the start of a comment, so the include writes its variables {$name}. An if line, though, read {$first} as a vector named {1}, so no step was judged and the worst time kept its starting value of 0.
     - The flags that if lines test are vectors, and the include prints no figure unless all four steps were judged.
   * - Over 10 mismatch samples at tt the ratio of the two full scales spread by 1.7 % (sigma), from 3.5 % low to 1.4 % high, while the nominal ratio was 0.45 % off.
     - The current that bias_amp's pair offset and the mismatch of its set-point and return diodes drive through the 50k sense resistor leaves the stack's current. It is the same current in both ranges, so in the electrode range it is an 8 times larger share of the stack's current, and the ratio carried 7 times the LED range's error.
     - The sense path is 4 times longer with RANGE high (150k in series, bypassed by a 10 um by 0.13 um switch in the LED range), so the stolen share is twice the LED range's instead of 8 times. The spread fell to 0.56 % (sigma) and the nominal error to 0.32 % at tt, 0.30 % at slow and 0.08 % at fast. A path 8 times longer gave 0.34 % but took the electrode loop's phase margin to 54 degrees at slow, because the stack drain's pole falls with the resistance, while 4 times leaves 70.8 degrees at slow and 73.2 at tt, and the LED range's margin is 57.6 degrees at slow.
   * - After a 1 us supply ramp at slow IOUT peaked 18.3 % over its final value once the range divider was in the macro, against 10 %. The old start-up bench, with the decoder loading code 255 at half the ramp, gave 18.4 %, and bias_amp's mirror load back at 4 um gave 17.2 %.
     - While the reference stack is starved at a start, its drain runs up to about 0.8 V. The NMOS bypass of the LED range then has its source that high and stops passing I_T, so the trim mirror's output node rose to about 1.05 V, and it came back only after VBN had run past its value.
     - The bypass is a transmission gate, with a PMOS half of 6 um by 0.13 um whose gate is on RANGE. The peak fell to 10.1 % with a 2 um PMOS and to 9.7 % with the 6 um one (signoff sim, slow, 1 us ramp), and bias_amp's loop keeps its margin.
   * - With RANGE high and IDUMP at 0.6 V the step from 0 to 255 of the electrode steps bench settled in 1392 ns at the fast corner against 1000 ns. The pin current stayed 1 to 2 LSB high for a microsecond while VBN stood 0.18 mV over its final value.
     - With IDUMP below IOUT the dump switches run at about 0.2 V of V_DS against about 0.6 V for the IOUT switches, and the switches' drain-induced barrier lowering holds a segment's drain 26 mV lower on the dump side (0.472 V against 0.498 V at fast). A step of every group moves 255 drains by that much, and the 0.18 pF of drain wiring beside VBN in the drawn array puts about 4 fC on VBN, a kick of about 0.15 mV. At ff and 85 C VBN is 45 mV and bias_amp's load runs in triode, so the electrode loop has 20 dB of DC gain and a crossover of 154 kHz, and the kick decayed in about 1 us. A switch replica 8 times wider (VH 100 mV lower) still left 22 mV between the sides and 1299 ns, and switches 0.6 um long left 24 mV and 1500 ns, so the kick cannot be removed in the switch drive alone. With IDUMP at VDD the dump bus sits near IOUT and the kick is small.
     - With RANGE high bias_amp gets a second tail of 0.5 uA and a second load at the density of M3 and M4, both switched by RANGE. The pair's g_m doubles while N1 stays near VBN, so the offset and the ratio of the full scales stay (0.34 % at tt, 0.32 % at slow, 0.18 % at fast). A second tail alone had settled in 960 ns but moved the electrode full scale by 3.6 %. The electrode loop's crossover rises to 264 kHz at fast and 570 kHz at slow, with 76.6 and 59.5 degrees of phase margin, and the LED range keeps 57.5 degrees at slow. Figures of the fix and before it are in the table below. What remains at tt and slow is the return of VH after the switch gates draw their charge (a time constant of about 600 ns), which the group drains follow while VBN stays within 0.03 mV.

The slowest of the four electrode steps, in ns, from `signoff sim signoff/baysteer.toml electrode_steps` on the schematic with the array extracted. The figures before the fix at slow, and at tt with IDUMP at VDD, come from plain ngspice runs of the same decks with the earlier bias_amp.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - bias_amp
     - IDUMP
     - tt
     - slow
     - fast
   * - before the fix
     - 0.6 V
     - 976
     - 758
     - 1392
   * - before the fix
     - VDD
     - 792
     -
     -
   * - second tail and load with RANGE high
     - 0.6 V
     - 673
     - 532
     - 964
   * - second tail and load with RANGE high
     - VDD
     - 648
     - 534
     - 46

The fix leaves its neighbours as they were. The wake after 20 us of power-down with RANGE high took 5.08 us at tt against 5.50 us before, with the same peak (218 %), the LED range's steps settle in 26 ns at fast with IDUMP at 0.6 V, the fall of the electrode full scale from IOUT = 1.0 V to 0.3 V is 0.35 % at fast and 0.28 % at slow, and the supply current with RANGE high is 42.5 uA at tt (signoff sim, schematic with the array extracted, and a plain ngspice run of the wake deck with the earlier bias_amp).

The margin at fast with IDUMP at 0.6 V is 36 ns, and the return of VH is part of what remains there too. In plain ngspice runs of that deck a VH capacitor twice as large (19.2 pF) took the step to 822 ns, and twice the switch drive's current with half its level resistor to 912 ns. Neither is in the circuit, because both also change the LED range's steps and the wake, which have not been run with them.
