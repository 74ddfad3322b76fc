Timing of the converter's benches
=================================

The plan budgets CI time for a static bench and dynamic benches on the extracted dac8, and calls those lines estimates until they are timed (design review R5). The top does not exist yet, so we timed both benches on a stand-in of the whole converter, built at schematic level from the cells that are signed off. This note gives the figures and the budget corrected from them.

Stand-in
--------

benches/standin/dac8_standin.sp holds the converter as the plan draws it, less the decoders and the bias block.

- 63 cell_4u, one cell_2u and one unit_cell from cells/, all on IOUTP and IOUTN.
- The gate line comes from a diode of 64 unit devices fed with 64 I_u, with mm_ok = 0, as in the unit bench.
- VCAS, VSWH and VSWL come from bench sources at the values of build/netlists/sizes.spice (2.053 V, 2.70 V and 1.779 V).
- Each output has a 250 Ω load to a fixture supply at the VDDA voltage of 3.3 V.
- The models are the kit's mos_tt section of cornerMOShv.lib, at 27 °C. Each run has the kit's .spiceinit beside its deck and sets num_threads to 1.

row_decoder, column_decoder, local_gate and dummy_decoder have no netlists in cells/ yet. The bench therefore decodes the code itself and drives the D input of each cell. The static deck does it with B-sources from a code node, and the dynamic deck with one pwl source for each cell. benches/standin/standin.py writes the array, the static code table and the dynamic record.

The stand-in has 2,060 transistors in its cells (1,540 sg13_hv_nmos and 520 sg13_hv_pmos), and the gate diode as one instance with m = 64. ngspice solves 15,482 equations for it, since each PSP instance adds nodes of its own. The proxy of the plan had 1,800 transistors.

Runs
----

benches/standin/time_runs.sh runs each deck on its own in build/standin/, under ``/usr/bin/time -v``, one after another. It reads the elapsed time and the largest resident memory from there. A run fails on an exit code, an error line of ngspice or a missing figure, and the summary gives the reason.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - analysis
   * - static
     - dac8_standin.sp
     - one ``dc`` of the index source over a table of 71 codes with CLK low. The table holds the 64 unary codes 0 to 252, codes 1 and 2, and the lower codes 3, 63, 127, 191 and 251 of the major carries
   * - op
     - dac8_standin_op.sp
     - one cold ``op`` at code 128
   * - mismatch
     - dac8_standin_mismatch.sp
     - the static sweep with the section mos_tt_mismatch and seed 1
   * - dynamic
     - dac8_standin_dynamic.sp
     - 320 ns transient of a 64-sample record at 200 MS/s, 5 ps print step and 50 ps largest step
   * - dynamic_fine
     - dac8_standin_dynamic.sp with ``-D max_step=5p``
     - the same transient with a 5 ps largest step

- The record holds 5 cycles of a full-scale sine in 64 samples, 15.6 MHz. An odd count keeps the record coherent, and 5 is the odd count next to fs / 16 (4 cycles).
- Each sample reaches the cells' D inputs 0.3 ns after a rising edge of CLK, and they take it at the falling edge. Sample 0 is the operating point.
- Without a largest step ngspice limits its step to the 5 ps print step, as the switching bench does. The dynamic run allows 50 ps and lets truncation error set the step near the edges. dynamic_fine shows what the limit costs.
- The dynamic decks save only the outputs and the code, so memory does not grow with the 15,482 unknowns.

Results
-------

This machine has 8 cores (nproc), an Intel Xeon at one thread per core, and ngspice-45. Other jobs shared it, with a load of 1.9 to 4.9 before our runs, and each run had 99 % of one core. Repeats took 67.7 s to 80.3 s for the static run and 353 s to 382 s for the dynamic run, so we read every time to about 10 %.

.. list-table:: One thread per run, tt, schematic
   :header-rows: 1

   * - run
     - elapsed (s)
     - memory (MB)
     - Newton iterations
     - check of the result
   * - static, 71 points
     - 75.0
     - 275
     - 5,622
     - 0.0003 LSB from a line through the end codes
   * - op
     - 8.0
     - 153
     - 324
     - code 128 read back from the outputs
   * - mismatch, 71 points
     - 145.6
     - 276
     - 11,394
     - 0.107 LSB from a line through the end codes
   * - dynamic
     - 381.7
     - 154
     - 23,166
     - samples within 0.011 LSB of their codes
   * - dynamic_fine
     - 2,361
     - 157
     - 162,376
     - samples within 0.0001 LSB of their codes

- The full-scale current is 1.998 mA at every code, with an LSB of 7.835 µA. The line figures only show that the stand-in steers its cells in order. The INL of the specification comes from the behavioural loop of the static bench.
- The static sweep costs 1.06 s a point, twice the 0.5 s of the plan's proxy. With mismatch it costs 2.05 s a point, because it needs twice as many Newton iterations, and 19 of the 71 points fall back to gmin stepping against 8 without mismatch.
- Device evaluation takes three quarters of the time (53.6 s of the static run's 71.2 s of analysis), so the time grows with the number of devices rather than with the solver.
- A cold ``op`` takes 8.0 s here, against 34 s in the proxy. 71 of them would still take about 570 s, 7.6 times the sweep, so the plan's single sweep stands.
- The 5 ps step limit takes 65,148 time points against 7,895 and 6.2 times the time of the dynamic run. At three corners it alone would fill 59 minutes on 2 cores. The 50 ps step leaves the samples within 0.011 LSB, which is ample for the SFDR row. We have not yet compared the two for glitch energy.

For scale we also ran the static and dynamic decks on the extracted netlists of the three cells, copied to build/standin/extracted from the last sign-off run of this work tree. They carry 8,412 wiring capacitors and no resistors. We ran each deck side by side with its schematic twin, so that both met the same load (``CELLS=build/standin/extracted STANDIN_OUT=build/standin/pair_extracted benches/standin/time_runs.sh static``, and the same for dynamic).

.. list-table:: Side-by-side runs, schematic and extracted cells
   :header-rows: 1

   * - run
     - schematic (s)
     - extracted (s)
     - increase
   * - static
     - 80.3
     - 114.9
     - 43 %
   * - dynamic
     - 353.1
     - 381.3
     - 8 %

The capacitors leave a DC sweep's equations as they are. The extracted devices still needed 7,018 iterations against 5,622, and each iteration took 12 % longer.

CI budget on 2 cores
--------------------

The column "now" holds what we have measured. The column "dac8" adds what we expect from the parts that are not built yet, as the next section explains.

.. list-table::
   :header-rows: 1

   * - line
     - plan (min)
     - now (min)
     - dac8 (min)
     - from
   * - set-up (apt, two venvs)
     - 5
     - 5
     - 5
     - the plan, not timed
   * - pytest
     - 5
     - 1
     - 1
     - record run, about 20 s in one process
   * - netlists and layouts
     - 3
     - 1
     - 1
     - this study, 0.9 s for the netlists and 6.4 s for the three layouts
   * - DRC, LVS and extraction
     - 6
     - 6
     - 6
     - the plan. The record run took 5.4 s for the three cells on 8 cores
   * - unit bench, 180 Monte Carlo runs and 3 corners
     - 3
     - 1
     - 1
     - record run, 10.3 s on 8 cores for all spec runs, times 4
   * - static bench, 32 runs
     - 11
     - 38
     - 70
     - this study, 30 runs of 146 s and 2 of 75 s, over 2 cores
   * - dynamic benches at tt, ss and ff
     - 8
     - 10
     - 13
     - this study, 3 runs of 382 s over 2 cores
   * - fault run
     - 7
     - 2
     - 2
     - record run, 15.8 s on 8 cores, times 4
   * - total
     - 48
     - 64
     - 99
     - against the 60 allowed

We scaled the figures in these ways.

- Our runs each use one thread. A line of several runs takes the sum of their times over 2 cores, which assumes that sign-off keeps both cores busy. We take a CI core to be as fast as one of this machine's.
- The ss and ff runs are taken at the time of the tt run of the same deck. We have not timed them.
- The record run used 8 cores. Its spec and faults checks run their samples in parallel, so we multiply them by 8 / 2 = 4. This overstates them a little, since their serial part does not shrink. pytest runs in one process and keeps its time.
- The static line counts the plan's 32 runs. A plain tt row of its own would add 38 s.
- We round each line up to whole minutes.
- The largest run needs 276 MB, so memory does not limit two runs at a time.

Still estimates
---------------

Only the pytest, unit bench and fault lines rest on timed runs of finished parts. Set-up is not timed, and netlists, layouts, DRC, LVS and extraction are timed on the three cells alone. The prediction check (``make sizes check`` in .ci/run) has no line of its own and is not timed. The static and dynamic lines come from the stand-in, and the dac8 column scales them for what it lacks.

- The decoders add devices. The 63 local gates alone, each an AOI21 and an inverter, add 504, and the two 3-to-7 decoders and the dummy decoder bring the total to about 600. That is 30 % more than the stand-in, and device evaluation sets the time, so we scale both lines by 1.3.
- Extraction of the cells added 43 % to the static sweep and 8 % to the transient, and we scale by these too. The extracted top adds the array's own wiring, and resistors wherever parasitics = "rc", which we have not seen.
- Sign-off runs samples in parallel on the cores it has, so two cores give at most twice the rate of one.
- The fault run rebuilds and extracts the cells. Once the converter is drawn it rebuilds that too, which the 2 minutes do not hold.

The budget does not close. The stand-in alone gives 64 minutes against 60, and we expect about 99 on the extracted dac8. The static bench's 30 Monte Carlo runs take 36 minutes of the stand-in's 64, and about 68 of the 99.
