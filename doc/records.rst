Records kept outside CI
=======================

The runs below are too long for CI or belong to no row. Each was made on the schematic, with the command given, and is repeated after a change that moves it.

Bench run times
---------------

``make times`` runs every bench with ``signoff sim`` at each corner, once pinned to 8 cores and once to 2 cores with taskset, and writes the table below. It gives the CPU time (user and system, of all the processes of the run), the wall time, and the longest single run: a bench at one corner is one or more runs (mismatch samples, ramps, supply and temperature points), and the longest is read from its run folder as the time between the first and the last file written. The 2-core figures stand for a smaller machine. The ``minutes`` of each bench in the configuration bound one run, so they are set from the longest run: about four times the longest over both core counts, and at least 15.

The table below comes from one ``make times`` run on 2026-12-25, on the schematic before the source array was drawn, with the machine otherwise idle: the 8-core rows first, then the 2-core rows. The longest-run column, and the names of missed rows, were added after the run and read from the same run folders with the same functions that ``make times`` now uses. The function bench exits non-zero at slow and fast, marked "missed function_typical" as read from the run's own table: ``signoff sim`` judges every row that reads a bench's figures, and function_typical (full scale at trim code 16, at most 105.47 uA) names the typical corner only, where it is met (102.93 uA). At slow the untrimmed full scale is 114.5 uA, as the trim is meant to take out. ``signoff run`` judges it at typical only.

.. include:: bench_times_table.rst

It has not been run again since every bench simulates the extracted array. Single runs on 2026-12-25, with other work on the machine, took about 1.6 to 2 times as long as in the table at tt (settle 293 s, function 227 s, supply 71 s), and one settle run at slow about 11 minutes, four times the table's 2.8. The linearity bench now solves two operating points a sample instead of twenty, so its times in the table no longer apply.

In all, one pass over every bench at the three corners took 41 minutes of wall time on 8 cores and 64 on 2 cores (95 and 96 CPU minutes). The longest bench is linearity at slow: 30 mismatch samples, each of which needs the operating point's gmin stepping at -20 C, at 37 CPU minutes (5.0 wall minutes on 8 cores, 19.0 on 2). The longest single run is the start-up bench's 1 us ramp at about 4 minutes.

Time points and operating points
--------------------------------

The transient benches set their time points with the corners of a piecewise-linear source. ngspice cuts its step to a tenth after every corner and doubles it from there, so a grid of spacing s costs about 4.5 time points per s and leaves a widest gap of about 0.4 s. On 2026-12-26 the settle bench's 0.1 ns grid after the edge was dropped, because the transient's own maximum step of 1 ns bounds the gap there. The steps bench's grid went from 1 to 2 ns, the electrode steps bench's from 4 to 10 ns, the wake bench's from 20 and 25 ns to 40 and 50 ns, and the start-up ramp's from 500 to 100 corners. The function bench reads each code as a mean over 40 ns, and its maximum step went from 1 to 5 ns.

The linearity bench and the model bench's macro deck skip the direct Newton iteration of their operating points (``.option noopiter``). At -20 C, where every mismatch sample of the slow corner runs, the direct iteration from zero ends in NaN in the PSP devices after its 500 iterations, and gmin stepping then finds the point. The currents are the same to 1e-6 either way.

Single runs before and after, with ``signoff sim`` and source_array extracted (capacitance only), while other simulations shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench, case
     - Time points
     - Run time (s)
     - Figure before
     - Figure after
   * - settle, tt
     - 17125 to 2068
     - 654 to 117
     - t_ns 7.077
     - t_ns 7.494
   * - steps, tt, IDUMP at VDD
     - 9176 to 4776
     - 509 to 389
     - t_ns 34.092
     - t_ns 34.060
   * - function, tt
     - not counted
     - 548 to 279
     - error_lsb 0.0454
     - error_lsb 0.0452
   * - wake, tt, 20 us, LED range
     - 6440 to 3409
     - 355 to 247
     - t_us 4.4101, peak_pct 3.691
     - t_us 4.4107, peak_pct 3.692
   * - startup, tt, 1 us ramp
     - 8363 to 6594
     - 357 to 267
     - t_us 14.478, peak_pct 2.659
     - the same
   * - linearity, slow
     - operating points
     - 78 to 48
     - dnl_lsb 0.0095
     - the same
   * - linearity, fast
     - operating points
     - 61 to 48
     - dnl_lsb 0.0115
     - the same
   * - model, slow, the macro deck's 15 operating points and transient
     - operating points
     - 526 to 344
     - model_agreement 0.2327 %
     - the same currents to 1e-6

At tt the linearity bench's first operating point converges in the direct iteration, and skipping it cost 56 to 61 s there. A DC sweep of all code lines from one source, in place of the two cold operating points, gave the same group currents but took longer (86 s at slow), because the sweep fell back to gmin stepping at an intermediate level of the lines even in steps of 45 mV.


CI run times
------------

``make times`` was not run again for this revision, because one pass on 8 and 2 cores would take several hours. The table below is read instead from the run folders of the ``.ci/run`` on a clean clone on 2026-12-26 (commit 64a31c4, 3739 s of wall time on 8 cores), with ``python3 scripts/bench_times.py runs build/signoff/baysteer doc/ci_run_times_table.rst``. A run's time is the span between the first and the last file written in its folder, and each run is one ngspice or Python process on one core, so the summed time stands for CPU time. The spec check took 2452 s of wall time for 311 minutes of runs, close to the 39 minutes that 8 cores need for them. The five faults took 1246 s after it, nearly all in binary_unit_swap, whose model_dnl row runs the model bench at slow, tt and fast one after the other (about 8.5, 7.5 and 4.6 minutes, read from the times its files were written), since signoff runs a fault's rows with one job. After this run model_dnl got a bench of its own (model_linearity), which needs only the block runs and not the fifteen operating points of the macro, and binary_unit_swap then took 364 s instead of 1242 s in a run of the faults alone. ``.ci/run`` on a clean clone of commit 29dc3c4, with that bench and the same figures, took 2939 s of wall time: 2418 s for the spec check and 480 s for the faults.

.. include:: ci_run_times_table.rst

Trim step over 30 mismatch samples
----------------------------------

``make trim-samples`` runs the trim bench with ``signoff sim --samples 30`` at tt, slow and fast, and prints the largest step between adjacent trim codes of each sample (the trim_step row's figure). Samples 1 and 2 are the fixed-seed samples of the trim_step row.

The trim mirror thermometer-codes TRIM[4:2] into seven segments of 4 units, so the worst carry (from code 4k + 3 to 4k + 4) swaps 7 units, where the binary carry from 15 to 16 swapped 31. ``make trim-samples`` on 2026-12-26 at commit 87757c5, on the schematic with source_array extracted (capacitance only) and with bias_amp, the switch drive and the dump cascode in the macro, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step over 30 samples
     - Range over the samples
     - Worst sample
   * - tt
     - 1.4400 %
     - 1.4073 to 1.4400 %
     - 6, from code 7 to 8
   * - slow
     - 1.4419 %
     - 1.4072 to 1.4419 %
     - 6, from code 7 to 8
   * - fast
     - 1.4370 %
     - 1.4080 to 1.4370 %
     - 6, from code 7 to 8

Every sample is within the aim of 1.45 %. The nominal step is 1.4075 %, 1.4072 % and 1.4090 % at tt, slow and fast, so mismatch adds at most 0.035 %, against 0.060 % with the binary groups. Over the 30 samples of each corner (read from each sample's trim_codes.txt), the step at the seven carries deviates from the nominal by 0.0116 %, 0.0122 % and 0.0109 % (one sigma), which is √7 σ_u / 71 with σ_u = 0.31 %, and the other steps by 0.0055 to 0.0063 %. The same samples give trim_low of 77.32 to 77.60 % and trim_high of 120.99 to 121.25 % over the three corners: without mismatch trim_high is 121.11 % at each corner, and the lowest sample, 120.99 % at slow, falls 0.01 % short of the 121 % aimed at without mismatch. The bench sweeps the trim code in one DC analysis (Design failures at the macro level, Operating points fell back to gmin stepping), so the 93 runs took about 40 minutes on 8 cores, shared with other runs.

The binary trim mirror with the VBN hold, in the run of 2026-12-25 on the schematic array (pinned to two cores with ``taskset -c 0,1 make trim-samples``), gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step over 30 samples
     - Range over the samples
     - Worst sample
   * - tt
     - 1.4684 %
     - 1.4042 to 1.4684 %
     - 19
   * - slow
     - 1.4777 %
     - 1.4066 to 1.4777 %
     - 19
   * - fast
     - 1.4075 %
     - 1.3504 to 1.4075 %
     - 19

All 90 of those samples met the trim_step limit of 1.5 %, the worst with 0.022 % to spare, which is why the top trim bits were thermometer-coded. The trim units (90 um2 each, see Budgets changed during design) are not to be made smaller. The run before it, on the circuit without the hold, gave 1.4647 %, 1.4724 % and 1.4043 % at tt, slow and fast. The hold does not move the step: slow sample 19 rerun with the hold's sense and gate tied to VSS, the devices left in place, gave the same 1.4777 %. Every change of the trim mirror's devices changes the order of the mismatch draws, so the samples of the three runs differ.

Crossings of the ranges
-----------------------

``make crossings`` runs the reference, refstart, loop, compliance, margin, trim, switch, bias_loop and noise benches once at each corner of benches/crossings.toml. That configuration includes the sign-off configuration and adds twelve crossing corners, so CI, which runs only the configurations in signoff/, never meets them. Each run is ``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0 -j 1``, three at a time, and the table gives every figure it printed and the judgement of every row that reads those figures. The resistor and capacitor corners are typical where none is named. Every bench simulates source_array as extracted (capacitance only), except the margin bench, which reads devices by their schematic names and runs with ``--schematic``.

The table of this revision comes from one ``make crossings`` run on 2026-12-26 at commit 87757c5, with bias_amp, the switch drive, the dump cascode and the thermometer-coded trim bits in the macro. In that commit the shared macro fixture drove the trim pins of every bench through the behavioural sources that only the trim bench uses now (Design failures at the macro level, Operating points fell back to gmin stepping); at a fixed trim code they give the same pin voltages as the static sources. That run shared the machine with the 30-sample trim runs and the plots, and the trim bench at ff_cold_low and fs_cold ran past its 30-minute limit there. A second try of those two alone had not finished after 26 minutes, when it was stopped: nearly every point of the trim sweep needs gmin stepping at those crossings, about 50 s each. benches/crossings.toml therefore sets patience = 2, which doubles every time-out of its runs and leaves CI's untouched, and the two were run again with ``scripts/crossings.py benches/crossings.toml doc/crossings_table.rst --keep --corner fs_cold --corner ff_cold_low --bench trim --runs 2 --cores 2``, which rewrote only their rows. A run there took 36 to 44 minutes of wall time, with the four runs and a CI run sharing the machine.

Every row that reads the figures of these runs is met. The findings are:

- trim_high is 121.10 to 121.13 % and trim_low 77.47 to 77.50 % at every crossing, so the aims of at least 121 % and at most 79 % hold at every crossing. The run before bias_amp gave 120.20 % at ff, 1.08 V and 85 C.
- bias_amp keeps the stack's cascode 80.4 mV above its V_DSsat at ff, 1.08 V and 85 C, the least of the crossings, and 252.9 mV at ss, 1.32 V and -20 C; the stack's bottom device runs within 2.4 to 8.7 mV of the probed unit's V_DS. Its loop keeps 62.2 degrees of phase margin at sf and 85 C, the least, and 74.1 at fs and -20 C.
- At 85 C the unit cascode is below saturation at IOUT = 0.3 V at every process, from -27.6 mV (ff, 1.08 V) to -44.7 mV (ss), while the fall of full scale stays at 0.24 to 0.31 %. The unit bottom device has the least margin at ff, 1.08 V and -20 C: 25.1 mV at trim code 16 and 17.5 mV at code 31.
- The noise at code 255 is 0.105 to 0.142 nA/√Hz at 1 kHz and 6.6 to 9.1 nA from 0.1 to 10 Hz. The largest, at ss, 1.08 V and 85 C with the highest rppd sheet resistance, leaves 0.9 nA to the 10 nA row.
- The reference starts 6.6 to 20.0 us after a 1 us ramp and before the end of a 1 ms ramp, and the V-to-I loop keeps 65.6 to 73.8 degrees of phase margin.
- The switch gates cross at 63.6 % of VDD or higher on a rising select (fs, -20 C, the lowest), so both switches are never off together.

Two cases are kept as project rows of the sign-off configuration: trim_high at the fast corner with ``at = {vdd = [1.08]}``, and compliance at the slow corner with ``at = {temp = [85]}``, where the cascode is furthest below saturation.

.. include:: crossings_table.rst

Output conductance and cascode margin
-------------------------------------

The compliance bench prints the macro's output conductance at code 255 and trim code 16, from the slope of its DC sweep at IOUT = 0.6 V (central difference) and 0.3 V (three-point end difference), and the margin bench prints the unit cascode's V_DS less its V_DSsat with IOUT at 0.3 V. The figures below come from ``signoff sim signoff/baysteer.toml compliance margin --corner tt,slow,fast`` on 2026-12-25, on the schematic. The crossings are in the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - compliance.gout_06_ns
     - compliance.gout_03_ns
     - compliance.drop_pct
     - margin.cascode_margin16_mv
     - margin.cascode_margin31_mv
   * - tt
     - 662
     - 1549
     - 0.42
     - 25.2
     - 28.7
   * - slow
     - 123
     - 1494
     - 0.22
     - 43.2
     - 43.6
   * - fast
     - 1018
     - 2301
     - 0.62
     - -9.5
     - -4.8

Start-up overshoot
------------------

The start-up bench prints ``startup.peak_pct``, the highest IOUT after the end of the supply ramp less the final value, in percent of the final value. The runs below were made with ``signoff sim signoff/baysteer.toml startup --corner CORNER --at ramp=RAMP`` on 2026-12-25, on the schematic, with the VBN hold in the trim mirror (see the design failures of the reference side). No row reads the figure yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - startup.t_us
     - startup.peak_pct
     - startup.final_ua
   * - tt
     - 1 us
     - 17.81
     - 0.000
     - 102.49
   * - tt
     - 1 ms
     - 0
     - 0.006
     - 102.49
   * - slow
     - 1 us
     - 23.15
     - 0.028
     - 114.02
   * - slow
     - 1 ms
     - 0
     - 0.005
     - 114.02
   * - fast
     - 1 us
     - 14.78
     - 0.000
     - 95.36
   * - fast
     - 1 ms
     - 0
     - 0.007
     - 95.36
   * - ss_hot
     - 1 us
     - 19.06
     - 0.000
     - 112.90
   * - ff_cold_low
     - 1 us
     - 18.47
     - 0.000
     - 93.59

The last two rows are crossings (see Crossings of the ranges), run with ``signoff sim benches/crossings.toml startup --corner CORNER --at ramp=1u``. The highest current over the whole run, ramp included, exceeds the final value by at most 0.03 % in the six runs at the sign-off corners. Before the hold, the slow corner's 1 us ramp peaked at 213.7 uA against a final 114.02 uA (87 %), 24.2 us after the ramp.

The bench still simulates a second macro on a steady supply for the DC value. An operating point of the same circuit after the transient was tried in its place, with a DC value on the supply and the static code 255 selected. The d_cosim device restarts for every analysis and Icarus does not run a second time, so ngspice reports mismatched co-simulator input and output counts, and ``signoff sim`` voids the run. An operating point ahead of the transient leaves the decoder dead for the transient instead.

Trim range at the fast corner
-----------------------------

At the fast corner the trim mirror delivers 121.1 % of its code-16 current at code 31, but the full scale reaches only 120.2 %. The range is compressed in the bias generator, not in the trim mirror. The trial decks below ran the trim bench's circuit with plain ngspice on the schematic, at trim codes 0, 16 and 31, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Fast corner, trim code
     - 0
     - 16
     - 31
   * - I_T (uA)
     - 4.454
     - 5.749
     - 6.963
   * - Full scale over I_T (ideal 16)
     - 16.87
     - 16.64
     - 16.52
   * - VBN (mV)
     - 129
     - 143
     - 153
   * - Unit bottom V_DS (mV)
     - 188
     - 179
     - 173
   * - Stack bottom V_DS (mV)
     - 119
     - 126
     - 130

VBN is only 143 mV at ff and 85 C, while the unit cascodes hold their bottom devices near 179 mV, so the stack cascode, whose drain is VBN, is left with 11 to 23 mV and works in the linear region. The stack bottom then runs 50 to 70 mV below the unit bottoms, and with their g_ds/I_D of about 0.7 /V the units carry 3 to 5 % more than I_T / 16. As I_T rises, VBN rises and frees the stack cascode while the unit cascodes' V_GS grows, so the gap shrinks from 70 to 43 mV and the excess falls from 5.4 % to 3.2 %. At tt the gain moves by 0.3 % over the codes and at slow by 0.06 %, where the stack cascode is in saturation. The same compression appears at every crossing at 85 C (see Crossings of the ranges).

The attempts that stay within the trim mirror:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - trim_high at fast
     - Outcome
   * - I_CAS following I_T (an ideal current-controlled source, I_CAS = 0.31 I_T)
     - 120.49 %
     - The gap between unit and stack bottoms stays at 54 mV over the codes, but the bottom device's g_ds/I_D still falls with current. Not kept, since the switched I_CAS groups would cost about 800 um2 for 0.3 %.
   * - I_CAS rising as I_T squared and cubed
     - 121.00 and 121.69 %
     - At code 31 the unit cascode source goes to 205 and 224 mV, which leaves the cascode 76 and 57 mV at IOUT = 0.3 V. Rejected.
   * - A larger binary step (smaller fixed group)
     - 121 % needs a step of 1.46 %
     - The range above code 16 is 15 steps, and the fast corner keeps 0.957 of it. The 30-sample worst step would be about 1.53 %, over the 1.5 % limit.

With the 30-sample worst step held to 1.45 %, mismatch (up to 0.07 % at the carry from 15 to 16 over 30 samples) leaves a nominal step of at most 1.38 %, which gives trim_high of at most 120.7 % even where nothing compresses. The aim of trim_high of at least 121 % at every corner together with a worst step of at most 1.45 % is therefore not reached. It needs a stack cascode that stays in saturation at 85 C, which is a change to the bias generator. One such change was tried in a trial deck and is not in the design: I_T enters the stack cascode's drain, a diode-connected NMOS of 1 um by 4 um drops from there to VBN, and a diode of one unit bottom's size sinks VBN's share. The stack cascode's drain then sits 230 to 400 mV above VBN, the stack bottom runs within 5 mV of the unit bottoms at every corner, and trim_high is 121.00 % at fast, 121.03 % at tt and 121.03 % at slow. The diode takes about 1/17 of I_T, so the untrimmed full scale falls by about 6 % (96.1 uA at tt) and would have to be restored in the trim mirror or in R_SET, and the bias generator needs a port for I_T apart from VBN. The trim mirror has since thermometer-coded TRIM[4:2], which puts 7 units instead of 31 across the worst step (see Trim step over 30 mismatch samples). The trim_high row (at least 120 %) is met at every corner and crossing.

The regulated stack closed this. bias_amp now holds the stack cascode's drain at a set point near the units' drain potential and drives VBN, so the stack cascode keeps 81 mV above its V_DSsat at fast (margin bench, ``--schematic``, 2026-12-26) and the stack bottom runs within 5 mV of the units'. The trim bench on the extracted array then gave trim_high of 121.13 % at fast and 121.12 % at fast and 1.08 V, and 121.12 % at tt, against the trim mirror's own 121.1 % (``signoff sim signoff/baysteer.toml trim``, 2026-12-26, before the top trim bits were thermometer-coded). The crossings of this revision are under Crossings of the ranges. The text above records the earlier state and its attempts.

Model records
-------------

``make model-records`` (baysteer/model_records.py) runs the model bench at each corner first and reads the parameters and unit σ(I)/I from the model.json that it writes. Everything after that is the Verilog-A model in ngspice, never transistors, so every figure in this section is a model estimate. The run behind the tables was made by ``make plots`` on 2026-12-26 at commit a4db69a, the circuit of the CI run behind the README's Results, alongside other runs on the machine, so its time is not given. The run of commit 2f52143, before bias_amp, took 183 s of wall time for the three corners on an otherwise idle machine, most of it in the model bench at slow (Behavioural model, Results). Its files are under build/model/records/: records.json, transfer-CORNER.csv (current, DNL and INL at every code) and mismatch-dnl-CORNER.csv (the DNL of every code for each of the 300 samples).

Every code
~~~~~~~~~~

The model with the block-run parameters is swept over the 256 codes at trim code 16 with IOUT at 0.6 V, and DNL and INL are taken against the endpoint line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest |DNL|
     - Largest |INL|
   * - tt
     - 0.0104 LSB
     - 0.0098 LSB
   * - slow
     - 0.0095 LSB
     - 0.0089 LSB
   * - fast
     - 0.0115 LSB
     - 0.0108 LSB

Without mismatch the segments are equal, and the binary groups carry 0.04 to 0.15 % more than their unit counts (read from transfer-CORNER.csv), because their switches carry less current and leave their drains higher. The largest |DNL| therefore falls equally at each of the 15 segment boundaries (codes 16, 32 and so on to 240), where the binary groups hand over to one more segment.

Mismatch samples
~~~~~~~~~~~~~~~~

Each of 300 samples a corner draws the error of every group as the block run's own error plus σ_u/√n_k times a standard normal, where σ_u is the unit's σ(I)/I of that corner and n_k the group's unit count. The draws come from numpy's default generator with seed 1 at tt, 2 at slow and 3 at fast, and are passed to the model as instance parameters. The reference and the trim mirror are not drawn, since they scale every group alike.

.. list-table::
   :header-rows: 1

   * - Corner
     - σ_u
     - |DNL| mean, σ, worst
     - |INL| mean, σ, worst
     - Meeting 0.6 LSB and 1 LSB
   * - tt
     - 1.40 %
     - 0.142, 0.040, 0.322 LSB
     - 0.198, 0.061, 0.447 LSB
     - 300 of 300
   * - slow
     - 1.57 %
     - 0.162, 0.043, 0.311 LSB
     - 0.222, 0.067, 0.522 LSB
     - 300 of 300
   * - fast
     - 1.22 %
     - 0.126, 0.038, 0.266 LSB
     - 0.173, 0.054, 0.393 LSB
     - 300 of 300

Every sample meets the specification's DNL and INL limits. The stretch limit of 0.35 LSB is met by every sample as well.

Electrode range
~~~~~~~~~~~~~~~

At the slow corner 300 more samples are drawn in the same way in the electrode range, from a generator of their own with seed 4, with σ_u the unit's σ(I)/I that the model bench measures at the electrode range's I_T and I_CAS. The model runs with RANGE high, so every group is scaled by the bench's range_ratio, and each transfer is swept over every code with IOUT at 0.6 V. The model's groups scale alike with the IOUT voltage, so the DNL would be the same at the electrode load's 0.86 to 1.0 V. records.json holds the result under electrode_mismatch, and electrode-dnl-slow.csv the DNL of every code for each sample.

``python3 -m baysteer.model_records --corners slow --out build/model/records-slow`` on 2026-12-26, on the circuit of the CI run on commit 64a31c4 (model estimates, parameters from the model bench at slow with source_array extracted), gave σ_u of 2.24 % with RANGE high, a range ratio of 0.12462 and a full scale of 14.23 µA (σ 0.020 µA) before trim:

.. list-table::
   :header-rows: 1

   * - Range
     - |DNL| mean, σ, worst
     - |INL| mean, σ, worst
     - Meeting 0.6 LSB and 1 LSB
   * - electrode (seed 4)
     - 0.229, 0.068, 0.429 LSB
     - 0.318, 0.092, 0.588 LSB
     - 300 of 300
   * - LED (seed 2), same run
     - worst 0.308 LSB
     - worst 0.520 LSB
     - 300 of 300

The LED range's records at tt and fast, and the tables above, were not run again. In the same run the production trim at slow picked code 9 for every one of 1,000 parts, and the trimmed full scale lay between 102.60 and 103.29 µA.

Production trim over 1,000 parts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each process corner the model bench also runs at 27 °C and 1.2 V (``--at temp=27 --at vdd=1.2``). 1,000 parts a corner get their group errors drawn as above, from the same generator after the mismatch samples, with each part's normals kept for both conditions. Each part is measured at trim code 16 at 27 °C and 1.2 V, the production procedure (baysteer/trim.py) picks its code, and its full scale is then taken at the corner's supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes picked
     - Trimmed full scale, lowest to highest
     - Within 97.28 to 107.52 µA
   * - tt
     - 16
     - 102.13 to 102.66 µA
     - 1000 of 1000
   * - slow
     - 9
     - 102.82 to 103.52 µA
     - 1000 of 1000
   * - fast
     - 23
     - 100.65 to 101.18 µA
     - 1000 of 1000

The parts differ only by the array's mismatch, which moves the full scale by about σ_u/16, so the spread within a corner is mostly the trim step. The run of commit 2f52143, before bias_amp, gave 101.68 to 103.12, 102.97 to 103.62 and 103.27 to 104.56 µA. The fast corner's parts now sit about 2.6 % lower. At 85 °C the stack's cascode then ran linear and the units carried 3 to 5 % more than I_T/16 (Design review, R14), an excess that the trim at 27 °C could not see and that bias_amp has taken out. The trimmed_full_scale row on transistors finds its lowest value at the same corner (README, Results). The mismatch of the reference, the op-amp offset and the trim units is not drawn, because no block run measures its sigma yet, and the other crossings of supply and temperature are left to the trimmed_full_scale row on transistors.
