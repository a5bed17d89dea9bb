Current-source core: failures met during design
===============================================

The current-source core is the unit cell, the high-swing cascode bias
generator, the switch cell and the script-typed source array. The failures
below were met while it was sized with the array, margin and switch
testbenches and with smaller trial decks. Each entry gives what failed, its
cause and its fix.

Compliance with a short cascode
-------------------------------

With a 5 um / 1 um cascode, full scale fell by 1.1 % at the slow corner and
1.3 % at the fast corner as the output went from 1.0 V down to 0.3 V. The
sg13_lv_nmos bottom device keeps g_ds/I_D near 0.6 /V even at L = 7.5 um, and
the short cascode had an intrinsic gain of only about 23, which dropped
further once its V_DS fell into the knee at 0.3 V. The cascode became
10 um / 4 um (two 5 um fingers) in weak inversion, with a gain of about 35,
and the steering switch was widened to w/l 7.7 so that it takes about 19 mV
instead of the 30 mV budget. The drop is now 0.23 % at slow, 0.42 % at
typical and 0.61 % at fast.

Bottom V_DS moved with the cascode's finger width
-------------------------------------------------

The diode size that gave the unit bottom device 139 mV of V_DS in a trial
deck with a single-finger cascode gave only 124 mV in the array, where the
cascode is drawn as two 5 um fingers. The narrower fingers raise the
cascode's threshold, so its source sits lower. The diode width was cut from
2.6 um to 2.2 um, which restores 137 mV at the slow corner.

Switch gates crossing below mid-rail
------------------------------------

With 0.4 um long pull-downs in the skewed drivers, the switch gates crossed
at 44 % of VDD on a rising SEL at the slow corner. On that edge the dump gate
is one inverter closer to SEL than the output gate, so it started to fall
before the output gate rose. The pull-downs were lengthened to 0.8 um, and
the crossing is now 64 % of VDD at slow, 71 % at typical and 77 % at fast,
and near VDD on a falling SEL.

Square-law quarter-size cascode gate diode
------------------------------------------

A trial copy of the bias generator used the square-law quarter size
(w/l 3.1 at 2 uA, four times the cascode's current density). At the slow
corner the unit bottom device was left with 24 mV of V_DS, 95 mV below its
V_DSsat (112 mV below at trim code 31), and full scale fell by 5.1 % from
1.0 V to 0.3 V at the output (7.5 % at typical, 8.4 % at fast). The units
run near an inversion coefficient of 0.7, where quartering the diode moves
its gate by only a few U_T. The committed diode is w/l 0.55 (inversion
coefficient about 4.5), which gives the bottom device 137 mV.

Reference stack cascode at the fast corner
------------------------------------------

The reference stack ties its bottom gates to the cascode drain, so the stack
cascode only has VBN minus the bottom's V_DS across it. At the fast corner
VBN is 148 mV and the stack cascode is in the linear region, so the stack
bottom runs at 131 mV while every unit bottom runs at 177 mV. Because the
bottom device's output conductance is high, the units then carry 3.9 % more
than I_T / 16 and full scale reads 106.4 uA at trim code 16. At the slow
corner both sit at 137 mV and the error is 0.2 %. The trim absorbs the part
that is fixed at 27 C and 1.2 V, but the temperature part remains and must
be checked in the trimmed full-scale bench.
The same mechanism compresses the trim range at 85 C, because the stack
cascode runs in its linear region, deeper as I_T rises (trim_high 120.2 % at ff and
85 C against 121.1 % from the trim mirror; see Records kept outside CI,
Trim range at the fast corner).
The stack's drain is now its own port, STACK_DRAIN, fed by the trim mirror and
held by bias_amp at a set point of 0.39 to 0.49 V, and bias_amp drives VBN. The
stack cascode then keeps its V_DS well above V_DSsat (the margin bench prints
it as stack_cascode_mv) and the stack bottom runs at the units' V_DS.

Minimum metal area at the VSS straps
------------------------------------

The first drawn array failed the kit's DRC with 360 errors each on M2.d,
M3.d and M4.d (minimum area 0.144 um²). The stacks that strap every Metal1
rail to the Metal5 grid landed on 0.3 um square pads on Metal2 to Metal4,
which no wire joins, so each pad was an island of 0.09 um². The pads of
those stacks became 0.4 um square, and the array is DRC-clean.

Operating point of the extracted array
--------------------------------------

The first run of the array testbench on the extracted array, with
resistance, spent more than six minutes in dynamic gmin stepping before its
operating point, because Newton's method did not converge from every node at
0 V. The testbench
now sets VBN to 0.22 V and VCAS to 0.35 V as node sets, as the macro's
testbenches do, and a sample takes under two minutes.

The array testbench with the regulated stack
--------------------------------------------

When bias_amp came in, the array testbench fed the reference stack through
it, and its own run passed. In the whole run of signoff/source_array.toml the
array_dnl row then failed, because a configuration of kind analog judges a
row only on drawn cells, and bias_amp has no layout yet. The testbench now
ties the stack's drain port to VBN, which diode-connects the stack as
before. The row judges the array alone, and the groups' ratios to one
another, which make DNL, do not depend on how VBN is driven.
