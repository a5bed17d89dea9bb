Records kept outside CI
=======================

The runs below are too long for CI or belong to no row. Each was made on the schematic, with the command given, and is repeated after a change that moves it.

Bench run times
---------------

``make times`` runs every bench with ``signoff sim`` at each corner, once pinned to 8 cores and once to 2 cores with taskset, and writes the table below from the CPU time (user and system, of all the processes of the run) and the wall time. The 2-core figures stand for a smaller machine. The ``minutes`` of each bench in the configuration is set from the largest time of one of its runs.

The table of this revision was recorded in parts. The trim, trimmed and linearity rows at tt and slow (8 cores) ran one after the other with the machine otherwise idle. The other rows ran as five concurrent jobs, each pinned to its own cores (0 to 1, 2 to 3 and 4 to 5 for the 2-core rows, and 0 to 7 for the 8-core rows), so their wall times include some sharing of the 8 cores and their CPU times do not.

.. include:: bench_times_table.rst

TIMES_SUMMARY

Trim step over 30 mismatch samples
----------------------------------

TRIM_SAMPLES
