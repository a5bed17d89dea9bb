Design failures of the power-down and wake
==========================================

With EN low every bias current stops and the slow bias nodes are left
floating on their own gate capacitance: the V-to-I diode opens (MDS), the
cascode gate diode opens (SCD in trim_mirror), bias_amp's output switch
opens (SWO), and every branch on VBP is cut by a switch in its drain path.
The switch cells' gates are pulled to ground, dump_cascode's gate follows
EN, and the op-amp output and the start-up node ST are pulled low. The
failures below were met while the ``powerdown`` and ``wake`` testbenches
were first run at tt on the schematic. On the wake a pull-down on VBP
and a boost into VCAS, each with a sense that ends it, bring back the
nodes that have lost their charge.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - IOUT peaked 8.7 % above its final value after 20 us of power-down.
     - When EN falls, the group drains and the units' cascode sources fall
       to ground and pull VCAS down by about 130 mV and VBN by about
       21 mV through the gate capacitance. The charge comes back when the
       drains rise again at the wake, but while VCAS was low the stack's
       cascode starved, its drain ran to 0.9 V, and bias_amp drove VBN
       3 mV past its value.
     - bias_amp's output switch closes about 1 us after EN rises (a
       0.1 to 0.2 uA pull-up on a 0.2 pF gate capacitor, node LATE), by
       which time VCAS and the drains are back. The peak fell to 1.2 %
       and the wake to 4.3 us.
   * - IOUT and IDUMP together sink 8.4 nA with EN low at tt, against
       1 nA.
     - Both switches of a group have their gate at ground, and the group
       drain sat at 2 mV with the units held on, so each output switch
       has about 0.6 V across it. An sg13_lv_nmos of 2 um by 0.3 um leaks
       about 250 pA at V_GS = 0 and 0.6 V across it at 27 C, and 20 of
       them are on IOUT. A longer switch leaks more, because the short
       device's threshold is raised by its halo implant (415 pA at 2 um).
     - Pulling VCAS to ground in power-down (an NMOS of 1 um by 0.5 um on
       EN_B), to turn the cascodes off, left the figure at 8.1 nA at tt.
       With VBN pulled to ground as well (a second NMOS of the
       same size in bias_amp) the figure was still 7.6 nA, so the units
       are not the path, and grounding them would only have cost the wake
       (every wake would restart VBN at bias_amp's slew). Neither switch
       was kept. The path is found in the next row.
   * - The third attempt on the row above began from 8.46 nA at tt, 0.19 nA
       at slow and 455 nA at fast.
     - An operating point of the macro with EN low at code 255, run by
       hand on the powerdown bench's netlist (tt, the buffer inputs held
       at VDD in place of the decoder, 0 V probes on every terminal of
       both switches and of dump_cascode), accounts for 7.7 nA. IOUT
       takes 6.32 nA, of which 6.15 nA is the channel current of the 20
       output switches (327 pA each, 200 pA in B0 and the dump
       cell), 67 pA is tunnelling from their drains into the grounded
       gates and 24 pA is drain junction. IDUMP takes 1.40 nA, the
       subthreshold current of dump_cascode with its gate low, which
       passes on through the 20 dump switches (75 pA each). IOUT sits at
       1.03 V, not 0.6 V, since the load diode carries only nA, and the
       group drains sit at 1.3 mV. The units cannot be the cut, because
       16 unit cascodes of 5 um by 4 um at V_GS = 0 conduct far more than
       one switch, so a group drain cannot rise even with VCAS and VBN at
       ground. A switch of higher threshold (shorter, where the halo
       raises it, or two in series) gains a factor e in leakage for about
       30 mV more VH, and VH is already 0.89 V on a 1.08 V supply at slow.
     - Each switch cell has a foot, an sg13_lv_nmos of 2 um by 0.13 um
       with its gate on en_foot (see the next row), between the group
       drain and the common source of its two switches. With EN low the
       foot and the off switches form a stack, the common source rises
       about 90 mV above the group drain, and both switches see a
       negative V_GS. switch_bias has a replica
       foot of 3 um by 0.13 um under its switch replica, so the group
       drain keeps its level. The figure is now 0.353 nA at tt, 0.157 nA
       at slow and 22.1 nA at fast, and the VDD pin draws 20.4 and
       901 nA at tt and fast, against 20.2 and 895 nA before
       (``signoff sim signoff/baysteer.toml powerdown --corner tt,slow,fast``,
       2026-12-26, schematic with source_array extracted). Met. The foot
       adds 3 mV at tt and 5 mV at slow to the on switch's drop with IOUT
       at 0.3 V (23.6 mV in the switch bench, against a budget of 30 mV)
       and raises VH by 7 and 20 mV. The neighbouring rows barely moved
       at tt: compliance 0.191 to 0.195 % (0.309 to 0.333 % at ss and
       85 C), steps 34.1 ns with IDUMP at VDD, the wake after 20 us
       4.41 us in the LED range and 5.49 us in the electrode range, and
       the supply 42.0 uA. Linearity met its rows at tt (DNL 0.129 LSB,
       INL 0.198 LSB, 0.249 LSB worst of 30 samples), and so did the
       model bench (0.270 %). At slow the foot costs the LED range's
       large steps more: in the CI run on commit 64a31c4 the step from
       0 to 255 with IDUMP at VDD took 285.8 ns against 300 ns, where
       257.5 ns was measured before the foot (signoff sim), and 254 to
       192 took 143.9 ns. The row is met with 14 ns to spare.
   * - With the feet on en, the model bench stopped with "IOUT is not
       steady within 1 % before EN falls".
     - In baysteer.spice the net en is the EN pin itself, because SPICE
       names ignore case, so the second inverter of the power-down drive
       drives the pin. The bench's 1 ns EN edge then reached every switch
       source through the feet's gate capacitance, and IOUT rose 1.01 %
       in the first 0.1 ns, while EN was still above 95 % of the supply
       (0.13 % before the feet).
     - The feet have an inverter of their own from en_b (en_foot), so
       they move only once EN crosses the inverter's threshold, and the
       same step moves IOUT by 0.12 %. The second inverter of the
       power-down drive now drives an inner net of its own, en_buffered,
       which feeds vi_stage, trim_mirror and dump_cascode, so no inverter
       drives the EN pin.
   * - In the electrode range the wake bench printed 40032 us for every
       wake, however fast, and judged the off time against 1 % of the LED
       full scale.
     - The bench took 102.4 uA as the full scale in both ranges, and
       counted a wake only where the final value exceeded half of it.
     - The full scale follows RANGE. With that, the off time at fast
       after 40 ms is no figure at all: 0.32 uA still flows with EN low,
       above 1 % of the electrode full scale (0.128 uA), which is the
       leakage of the row above at the fast corner. With the foot of the
       third attempt on that row, 18.8 nA flows at fast with RANGE high
       and the off time after 20 us is 0.024 us (``signoff sim
       signoff/baysteer.toml wake --corner fast``, 2026-12-26).
   * - After 40 ms of power-down at 85 C the wake took 19.9 us at tt,
       19.7 us at slow and 17.0 us at fast, against 10 us, and more than
       30 us in the electrode range.
     - The held nodes lose their charge through gate tunnelling, not
       through the switches. The kit model gives about 1 pA/um2 for
       sg13_lv_nmos at 0.35 V and 27 C (1.6 at 85 C), and 1.9 pA/um2 for
       sg13_lv_pmos at 0.5 V. VBP carries about 18,000 um2 of PMOS gate
       (about 30 nA), VCAS about 11,000 um2 and VBN about 9,000 um2 of
       NMOS gate. After 40 ms at 85 C VBP had risen to 1.12 V and VBN and
       VCAS had fallen to 0 and 20 mV, so the wake is a full restart. In
       the electrode range at tt it took 7 us for VBP (i_ref alone brings
       about 90 pF of mirror gates down from the rail), 5 us for VCAS
       (3/8 of i_cas, 0.75 uA, into about 26 pF) and 7 us for VBN (the
       0.5 uA tail into 47 pF), one after the other.
     - Partly fixed. A pull-down of about 20 uA on VBP (vi_stage) runs
       until a sense on VBP carries more than a fixed sink, about 50 mV
       above VBP's value, and a boost of about 5 uA into VCAS (trim_mirror)
       runs until a sixth-size copy of the cascode gate diode carries more
       than one trim unit. VBP is then back within 0.5 us and VCAS within
       2 us. The wake takes 14.9, 14.8 and 13.9 us in the LED range and
       11.8, 11.8 and 11.1 us in the electrode range (tt, slow, fast),
       now set by bias_amp slewing VBN. Open, see the VBN rows below.
   * - A boost of 3 uA into VBN, switched on while bias_amp's input
       device on the stack drain carries less than about 0.18 uA (a copy
       of a quarter of its load against a 45 nA pull-up), gave a wake of
       8.0 us at tt in the LED range, but IOUT peaked 23 % over its value.
       With 1.5 uA it was 7.9 us and 19.9 %. In the electrode range the
       boost ended at 89 % and the loop took another 5 us.
     - While the stack is starved, the stack drain sits at the return
       diode plus i_t through the sense resistor (about 0.8 V), and the
       range divider's NMOS bypass, with its source that high, no longer
       passes i_t, so the trim mirror's output node rises to about 1.05 V.
       That node must come back down before the stack drain can fall and
       the amplifier can see VBN arrive, which takes 0.3 to 0.5 us. The
       boost ran on for that time, about 11 mV past VBN's value with
       1.5 uA. In the electrode range the stack drain rises only about
       70 mV, so the same comparator ends the boost early, and the loop
       itself settles with a time constant near 2 us there, 8 times its
       gain in the LED range lower.
     - Not kept. The overshoot grows only with the square root of the
       boost current, so a slower boost does not help. A boost must see
       VBN arrive before the stack drain does (a sense that does not pass
       through the trim mirror's output node), and it must end nearer
       VBN's value in the electrode range than in the LED range.
   * - The bias_amp slew alone overshoots after 40 ms at ss and 85 C:
       IOUT peaked 10.9 % above its value in the LED range.
     - The same lag as in the row above: VBN slews at about 17 mV/us
       there, and the trim mirror's output node comes down from 1.03 V
       only once VBN has passed its value.
     - Open.
   * - After 20 us of power-down at tt in the electrode range, IOUT
       peaked 233 % over its value within 0.5 us of EN rising (218 % with
       the VCAS boost), against 3.9 % in the LED range.
     - Not found yet. The spike comes before bias_amp's output switch
       closes, while VBN is still held, and the same deck with the boost
       left out shows it too. The VCAS boost adds to it: VCAS, kicked down
       by the group drains when EN fell, starts the boost, and the sense
       ends it only after VCAS has run about 70 mV past its value at 27 C.
     - Open.
   * - With both wake aids the start after a 1 us supply ramp at ss,
       1.08 V and -20 C peaked 16.8 % over its final value (startup_peak,
       at most 10 %), although it settled in 18.2 us instead of 35.1 us.
       At tt the peak was 4.3 % and at fast 0.5 %.
     - Not the aids: the same deck with the VCAS boost left out gave
       16.84 %, with the VBP pull-down left out 16.84 %, and with the
       cells as they stood before the aids 16.88 %, against the 1.2 %
       recorded before the power-down was added.
     - Open. It came in between the 1.2 % record and the wake aids.
   * - At ss, 1.08 V and -20 C the macro settled at 62.9 uA instead of
       113.9 uA with EN high.
     - The diode switch and the follower's drain switch were PMOS with
       their gate at ground. Both sit at VBP's level, about 0.58 V there,
       so the follower switch hardly conducted and the op-amp railed.
     - Both are transmission gates, with NMOS halves on EN.
   * - At ff and 85 C the VDD pin drew 1,157 nA with EN low, against
       1,000 nA.
     - The decoder's cells draw 570 nA and the 19 buffers about 135 nA
       there. Of the macro's own share, 250 nA ran through the V-to-I
       diode into the off follower, and the PMOS drain switches of
       0.13 um length leaked 11 to 26 nA each.
     - The follower's drain has its own switch, and the drain switches
       are 0.5 um long (1 um in bias_amp). The pin now draws 868 nA.
   * - The decoder's Yosys netlist could not be typed out at first.
     - Yosys joins therm_next[7] to code[7] with an assign, since the
       thermometer line 7 is the MSB itself.
     - The script merges nets joined by assign and refuses an assign that
       drives a port.
