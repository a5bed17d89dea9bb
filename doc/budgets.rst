Budgets changed during design
=============================

The plan's budgets were design targets, not limits. Where a first-cut block showed one to be wrong, the budget below was changed and the reason kept here. Every figure is from the schematic, run with ``signoff sim`` on the block or macro bench named beside it. No limit of the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Budget
     - Plan
     - Now
     - Reason
   * - Trim unit area
     - about 15 um2
     - 90 um2 (3 um by 30 um)
     - At 90 nA a sg13_lv_pmos unit is only in moderate inversion, and the kit draws a width error of about 4 nm on every device, which alone is 0.4 % on a 1 um wide unit. Reaching sigma(I)/I of 0.35 % took about 90 um2. The largest trim step on two mismatch samples is 1.423 to 1.425 % at the three corners (reference bench). The trim mirror and the V-to-I diode add about 0.018 mm2 of gate area outside the array, and their capacitance on VBP is why the reference takes 7.5 to 18 us to start after a 1 us ramp.
   * - VBN capacitance
     - about 70 pF
     - about 47 pF
     - The 5 um by 7.5 um bottom device in moderate inversion has less gate capacitance than the plan assumed (margin bench, operating-point Cgg of 256 units plus the stack and 234 fF of wire). VBN's time constant is about 0.30 us at slow and 0.35 us at typical.
   * - Op-amp output
     - up to 0.9 V at 1.08 V
     - 0.42 to 0.61 V in operation
     - The follower runs near weak inversion, so its gate sits low. The 0.9 V figure is what the output stage can reach, and the loop never needs it (reference bench).
   * - Unit cascode V_DS at IOUT = 0.3 V
     - at least 130 mV
     - 116 mV at the fast corner
     - At 85 C the bottom device, the cascode and the switch together need close to 0.3 V. The compliance row still holds at the fast corner (0.61 % against 1 %, array bench), so the budget stays open and is printed by the margin bench rather than changed. The margin bench also prints the cascode's V_DS less its V_DSsat, which is -9.5 mV at trim code 16 and -4.8 mV at code 31 at the fast corner (``signoff sim signoff/baysteer.toml margin --corner fast``, 2026-12-25). The cascode is then below saturation, so the compliance bench prints the macro's output conductance at IOUT = 0.3 V and 0.6 V for the behavioural model (see Records kept outside CI).
   * - Supply current at typical
     - about 37 uA
     - about 41 uA
     - bias_amp draws about 2.5 uA, within its 5 uA. The switch drive level VH is not in the plan and takes about 9.6 uA from VBP, so that its replica keeps a low impedance against the gate charge of a large step. The supply bench gave 41.3 uA at tt (``signoff sim signoff/baysteer.toml supply --corner tt``, 2026-12-26), against the specification's 80 uA.
   * - Unit cascode V_DS at IOUT = 0.3 V, with the stack regulated
     - at least 130 mV
     - 105 mV at the fast corner
     - With the reference stack an exact copy of a unit at its drain set point, the units no longer carry the 3 to 5 % excess that the linear stack cascode gave them at 85 C, and VCAS sits lower against them. The margin bench gives the unit cascode 27 mV under its V_DSsat at the fast corner with IOUT at 0.3 V (trim code 16), while the fall of full scale from 1.0 V to 0.3 V stays at 0.24 % there and 0.31 % at ss, 85 C and 1.08 V (compliance bench, 2026-12-26).
   * - Op-amp input pair and load area
     - 8 um2 a device
     - 32 um2 a device
     - The flicker noise of the op-amp's input pair and NMOS load set the output noise below 10 Hz (12.6 nA rms at tt against 10 nA). Four times the area at the same W/L lowers it to under 8.5 nA at every corner, and the V-to-I loop's phase margin falls from 83 to 70 degrees at tt (67 degrees at fast).
   * - Capacitors outside the array
     - the Miller capacitor only
     - 12 pF more
     - The switch drive level VH carries 9.6 pF and its level resistor 2.4 pF of cap_cmim, about 8,000 um2, which can sit over the trim mirror's devices.
