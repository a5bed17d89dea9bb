Records kept outside CI
=======================

The runs below are too long for CI or belong to no row. Each was made on the schematic, with the command given, and is repeated after a change that moves it.

Bench run times
---------------

``make times`` runs every bench with ``signoff sim`` at each corner, once pinned to 8 cores and once to 2 cores with taskset, and writes the table below. It gives the CPU time (user and system, of all the processes of the run), the wall time, and the longest single run: a bench at one corner is one or more runs (mismatch samples, ramps, supply and temperature points), and the longest is read from its run folder as the time between the first and the last file written. The 2-core figures stand for a smaller machine. The ``minutes`` of each bench in the configuration bound one run, so they are set from the longest run: about four times the longest over both core counts, and at least 15.

The table of this revision comes from one ``make times`` run on 2026-12-25, on the schematic, with the machine otherwise idle: the 8-core rows first, then the 2-core rows. The longest-run column, and the names of missed rows, were added after the run and read from the same run folders with the same functions that ``make times`` now uses. The function bench exits non-zero at slow and fast, marked "missed function_typical" as read from the run's own table: ``signoff sim`` judges every row that reads a bench's figures, and function_typical (full scale at trim code 16, at most 105.47 uA) names the typical corner only, where it is met (102.93 uA). At slow the untrimmed full scale is 114.5 uA, as the trim is meant to take out. ``signoff run`` judges it at typical only.

.. include:: bench_times_table.rst

In all, one pass over every bench at the three corners took 41 minutes of wall time on 8 cores and 64 on 2 cores (95 and 96 CPU minutes). The longest bench is linearity at slow: 30 mismatch samples, each of which needs the operating point's gmin stepping at -20 C, at 37 CPU minutes (5.0 wall minutes on 8 cores, 19.0 on 2). The longest single run is the start-up bench's 1 us ramp at about 4 minutes.

Trim step over 30 mismatch samples
----------------------------------

``make trim-samples`` runs the trim bench with ``signoff sim --samples 30`` at tt, slow and fast, on the schematic, and prints the largest step between adjacent trim codes of each sample (the trim_step row's figure). Its run on 2026-12-25, on the circuit of this revision, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step over 30 samples
     - Range over the samples
     - Worst sample
   * - tt
     - 1.4647 %
     - 1.4028 to 1.4647 %
     - 19
   * - slow
     - 1.4724 %
     - 1.4078 to 1.4724 %
     - 19
   * - fast
     - 1.4043 %
     - 1.3484 to 1.4043 %
     - 19

All 90 samples meet the trim_step limit of 1.5 %, the worst with 0.028 % to spare. The nominal step is 1/71 of the full scale, 1.408 %, so mismatch adds at most about 0.06 %. The margin is thin, and the trim units (90 um2 each, see Budgets changed during design) are not to be made smaller.
