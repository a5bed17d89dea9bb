Design failures of the reference side
=====================================

The reference side contains the V-to-I converter (``opamp``, ``vi_stage``
and the ``vtoi`` level) and the trim mirror. The failures below were met
while it was sized, in the order in which they appeared. Each was found in
a plain ngspice run of the kit models or in the ``loop``, ``reference`` and
``refstart`` testbenches.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - A trim unit of 15 um2 did not reach 0.35 % matching.
     - At 90 nA a unit of sg13_lv_pmos is only in moderate inversion
       (g_m/I_D about 9 to 10 per volt even at W/L = 1/15), and the kit
       draws a width error of 4 nm on every device, which alone is 0.4 %
       on a 1 um wide unit.
     - The unit is 3 um by 30 um (90 um2, about 0.3 %). Every group is one
       device with one finger per unit, and the PMOS diode of the V-to-I
       stage is 89 such fingers, so that the mirror ratio holds over the
       corners.
   * - The first start-up device leaked 0.7 uA at the fast corner.
     - It was an NMOS with its gate on VBP and its source on the follower
       gate. At ff, 1.32 V and 85 C the follower needs only 0.17 V of
       gate drive, so VBP stood 0.51 V above the follower gate and the
       device stayed on.
     - The start-up now senses the follower gate. A weak PMOS pull-up
       (0.15 um by 40 um) holds node ST high while the loop is dead, so the
       kick device lifts the follower gate. Once the gate is up, a sense
       NMOS pulls ST to ground and the kick device is reverse biased. The
       remaining draw is the pull-up current, 0.10 to 0.18 uA.
   * - At the fast corner the trim law bent to 78.3 % at code 0 and
       120.4 % at code 31, close to the 120 % limit.
     - The trim switches had the minimum length of 0.13 um. An off switch
       sees the full supply across it, and at 85 C its leakage added about
       50 nA to every code with few groups on.
     - The switches are 1 um long, 1 um wide per trim unit, and the fixed
       group and the I_CAS branch get the same always-on switch. The law is
       then 77.5 % and 121.1 % at every corner.
   * - The first nulling resistor (2.7 kOhm) was below 1/g_m of the second
       stage.
     - The zero of the Miller network stayed in the right half plane and
       cost phase (75 degrees at tt, 74 degrees at fast).
     - The nulling resistor is 7.9 kOhm, so the zero moves into the left
       half plane and the margin is 81 to 85 degrees.
   * - The first start-up bench read a DC value of zero.
     - The operating point took the supply at time zero of its ramp.
     - The supply source carries a separate DC value at the full supply,
       which the operating point uses and the transient ignores.
   * - The final current after the second ramp read zero.
     - After ``reset``, ngspice's ``meas`` clips a window that ends later
       than the first transient to zero.
     - The final value is averaged with vector operations over the last
       50 us of each run.
   * - After a 1 us supply ramp at the slow corner, IOUT rose to 214 uA
       about 24 us after the ramp, 1.87 times its final 114.0 uA.
     - VCAS carries about 32 pF (the cascode gates and its capacitor) and
       is charged by I_CAS alone (2.2 uA), while VBN (47 pF) is charged by
       I_T (7.1 uA), so VBN got to its working value about three times
       sooner. With VCAS low the stack cascode was off, I_T kept charging
       VBN to 362 mV against its working 285 mV, and the units carried
       twice their current once VCAS came up.
     - The trim mirror holds VBN low until VCAS is near its working value.
       A sense NMOS sized as the cascode gate diode (2 um by 4 um, gate on
       VCAS) pulls node HOLD_B down against a pull-up of 0.1 to 0.2 uA, and
       HOLD_B drives an NMOS of 1 um by 2 um from VBN to ground. The hold
       lets go at one half to two thirds of VCAS's working value, and IOUT then rises
       without overshoot (at most 0.03 % at the three corners and both
       ramps on the schematic array, and 0.81 % at the slow corner after a
       1 us ramp with the array extracted, in the CI run of 2026-12-25). Once released, the hold leaks about 6 nA at the fast corner,
       0.1 % of I_T, and far less when cooler.
   * - The output noise from 0.1 to 10 Hz was 12.6 nA rms at tt and
       13.5 nA at slow against the 10 nA of the noise row, from the noise
       testbench at code 255.
     - At 1 Hz the op-amp's input pair (8 um2 each) gave 68 % of the output
       noise power and its NMOS mirror load (8 um2 each) 26 %, both flicker
       noise that the V-to-I converter passes to every unit through
       R_SET. The array gave 5 % and the rppd resistors under 0.1 %.
     - The input pair is 16 um by 2 um and the load 8 um by 4 um, four
       times the area at the same W/L. The noise is 6.95, 7.55 and
       6.43 nA at tt, slow and fast (``signoff sim`` of the noise
       testbench, 2026-12-26, array extracted). A pair of 24 um by 3 um
       with the same load gave 5.8 nA at tt but took the loop's phase
       margin from 83 to 61 degrees, so the smaller pair was kept, at
       70 degrees.
   * - The largest trim step over 30 mismatch samples was 1.4777 % at the
       slow corner, 0.022 % under the 1.5 % limit.
     - The switched groups were binary (1, 2, 4, 8 and 16 units). At the
       carry from code 15 to 16, 15 units turn off and 16 turn on, so the
       mismatch of 31 units lands on one step and σ(step) is
       √31 · σ_u / 71 of the code-16 full scale.
     - TRIM[4:2] drive seven thermometer segments of 4 units through a
       static decoder in the cell, and TRIM1 and TRIM0 keep their groups
       of 2 and 1 units. The worst carries (from code 4k + 3 to 4k + 4)
       swap 7 units, so σ(step) falls by √(7/31). The units, the
       switch density and the trim law are unchanged.

Results
-------

Figures of the schematic, trim code 16, from ``signoff sim``. The trim rows of the tt column come from the reference testbench on the thermometer-coded trim mirror (``signoff sim signoff/baysteer.toml reference refstart --corner tt``, 2026-12-26, commit 13120e7). The slow and fast trim rows were taken on the binary trim mirror before it, whose trim law was the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - I_REF (uA)
     - 8.01
     - 8.96
     - 7.20
   * - I_T at codes 0, 16, 31 (uA)
     - 4.96, 6.41, 7.76
     - 5.54, 7.15, 8.66
     - 4.45, 5.75, 6.96
   * - I_T at code 0 and 31 (% of code 16)
     - 77.46, 121.14
     - 77.46, 121.13
     - 77.49, 121.11
   * - Largest trim step (%)
     - 1.409
     - 1.409
     - 1.409
   * - I_CAS (uA)
     - 1.98
     - 2.21
     - 1.78
   * - Op-amp current (uA)
     - 12.4
     - 13.8
     - 11.2
   * - Start-up current after start (uA)
     - 0.14
     - 0.10
     - 0.18
   * - Follower V_DS (V)
     - 0.47
     - 0.28
     - 0.68
   * - Op-amp output (V)
     - 0.52
     - 0.61
     - 0.42
   * - Phase margin (degrees)
     - 83.0
     - 84.8
     - 80.7
   * - Crossover (MHz)
     - 6.9
     - 7.7
     - 6.1
   * - Start-up after a 1 us ramp (us)
     - 11.8
     - 18.1
     - 7.5
   * - Start-up after a 1 ms ramp (us)
     - 0
     - 0
     - 0

With the two fixed-seed mismatch samples of the trim testbench the largest
trim step is 1.430 % at tt (sample 2, at the carry from code 3 to 4),
against the specification's 1.5 %. That run
(``signoff sim signoff/baysteer.toml trim --corner tt``, 2026-12-26,
commit 13120e7) is of the schematic with source_array extracted. The
binary trim mirror gave 1.425 % (tt), 1.425 % (slow) and 1.423 % (fast)
on its own draws. The 30-sample records of both are in Records kept
outside CI, Trim step over 30 mismatch samples. The slow
process at 85 C and the fast process at 1.08 V and -20 C were also run on
all three testbenches, and all of them work there. A rerun of the start-up testbench at slow with a five to twenty times
finer time step gave the same start-up times within 0.1 us. The crossings of the
resistor corner against the opposite process corner were not run.
