Design failures of the power-down and wake
==========================================

With EN low every bias current stops and the slow bias nodes are left
floating on their own gate capacitance: the V-to-I diode opens (MDS), the
cascode gate diode opens (SCD in trim_mirror), bias_amp's output switch
opens (SWO), and every branch on VBP is cut by a switch in its drain path.
The switch cells' gates are pulled to ground, dump_cascode's gate follows
EN, and the op-amp output and the start-up node ST are pulled low. The
failures below were met while the ``powerdown`` and ``wake`` testbenches
were first run at tt on the schematic.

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
       1 nA. Not fixed.
     - Both switches of a group have their gate at ground and their
       source on the group drain, which the units pull to ground because
       VBN and VCAS are held. An sg13_lv_nmos of 2 um by 0.3 um leaks
       about 250 pA at V_GS = 0 and 0.6 V across it at 27 C, and 20 of
       them are on IOUT. A longer switch leaks more, because the short
       device's threshold is raised by its halo implant (415 pA at 2 um).
     - Turning the units off (VBN or VCAS at ground) would let each drain
       rise until its switch is reverse biased, but a wake from a
       discharged VBN or VCAS takes longer than 10 us (see below).
   * - After 40 ms of power-down at 85 C the wake took 19.9 us at tt,
       19.7 us at slow and 17.0 us at fast, against 10 us. Not fixed.
     - The held nodes lose their charge through gate tunnelling, not
       through the switches. The kit model gives about 1 pA/um2 for
       sg13_lv_nmos at 0.35 V and 27 C (1.6 at 85 C), and 1.9 pA/um2 for
       sg13_lv_pmos at 0.5 V. VBP carries about 18,000 um2 of PMOS gate
       (about 30 nA), VCAS about 11,000 um2 and VBN about 9,000 um2 of
       NMOS gate. After 40 ms at 85 C VBP had risen to 1.03 V and VBN and
       VCAS had fallen to 1 and 23 mV, so the wake was a full restart: the
       V-to-I start-up took about 3 us, VCAS charged from I_CAS in about
       5 us, and bias_amp's 0.5 uA tail slewed VBN (47 pF) in about 12 us.
       A 20 us gap droops VBP by about 7 mV at 27 C, which the wake
       absorbs.
     - Needs a faster restart rather than a longer hold: VBN must be
       driven by more than 0.5 uA while it is far from its value, and the
       V-to-I start-up and I_CAS limit the rest.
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
