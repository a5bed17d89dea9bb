Failures met at the macro level
===============================

The macro benches met the failures below while they were first run on the whole transistor macro. Each is listed with its cause and its fix.

Operating points fell back to gmin stepping
-------------------------------------------

Every operating point of the macro needed dynamic gmin stepping, and each took about 3 s, so the 32 operating points of the trim bench took over 2 minutes a run. Newton iteration from zero did not find the live state of the self-biased reference within its iteration limit, and 400 iterations did not help either. The shared bench fixture now sets ``.nodeset`` values near the live state on VBP, the follower gate and source, VBN and VCAS. The operating points then converge directly, and the trim bench takes about 70 s a run. A node set does not choose the state of the reference where two exist, so the start-up bench, which starts from a supply at 0 V, is what shows that the reference reaches the live state by itself.

Bench multiplexer read a parameter as a constant 1
--------------------------------------------------

The first transient benches steered every unit to IOUT at every code. The multiplexer between the static code and the decoder outputs was written as ``v = {dcmode}*v(static) + {1-dcmode}*v(decoder)``, and ngspice pastes a braced expression into a behavioural source without parentheses, so ``{1-dcmode}*v(decoder)`` became ``1 - 0*v(decoder)``. The multiplexer now reads a control voltage, ``v(mode)``, in place of a parameter.

The co-simulation runs once a deck
----------------------------------

An operating point followed by a transient left the decoder dead, with the warning that the co-simulator had 0 inputs and 0 outputs. Icarus refuses to run a VVP simulation a second time ("This VVP simulation has already run and can not be reused"), and every analysis restarts the d_cosim device. Each transient bench now runs one analysis. The settle bench takes its final value from the transient's own operating point, with the static code 128 held until 5 ns, and the start-up bench reads its DC value from a second macro at code 255 on a steady supply.

Comparisons in control blocks
-----------------------------

``>`` and ``<`` redirect a line of an ngspice control block to a file, so ``if tmax < 50n`` and ``while k < edges`` would have tested a wrong value and written stray files. The benches compare with ``gt`` and ``lt``. This was seen first in the decoder bench and corrected in the macro benches before their first run.
