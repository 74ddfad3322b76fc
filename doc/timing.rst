Timing of the converter's benches
=================================

The plan budgets CI time for a static bench and dynamic benches on the extracted dac8, and calls those lines estimates until they are timed (design review R5). The top does not exist yet, so we timed both benches on a stand-in of the whole converter, built at schematic level from the cells in cells/. This note gives the figures and the budget corrected from them.

Stand-in
--------

benches/standin/dac8_standin.sp and the files it includes hold the converter as the plan draws it, less the bias block and the rail followers.

- The row and column decoders take D[7:5] and D[4:2], and the dummy decoder takes D[1:0]. 63 local gates combine the row and column lines as the plan gives them, and drive 63 cell_4u. The dummy decoder drives cell_2u and unit_cell.
- The gate line comes from a diode of 64 unit devices fed with 64 I_u, with mm_ok = 0, as in the unit bench.
- VCAS, VSWH and VSWL come from bench sources at the values of build/netlists/sizes.spice (2.053 V, 2.70 V and 1.779 V).
- Each output has a 250 Ω load to a fixture supply at the VDDA voltage of 3.3 V.
- Bench sources turn the code into D[7:0]. The static deck does it with B-sources from a code node, and the dynamic deck with one pwl source for each bit.
- The models are the kit's mos_tt section of cornerMOShv.lib, at 27 °C. Each run has the kit's .spiceinit beside its deck and sets num_threads to 1.

benches/standin/standin.py writes the converter, the static code table and the dynamic record.

The stand-in has 2,688 transistors (1,854 sg13_hv_nmos and 834 sg13_hv_pmos), of which 628 are in the decoders and local gates. The gate diode adds one instance with m = 64. ngspice solves 20,078 equations for it, since each PSP instance adds nodes of its own. The bias block (42 devices) and the rail followers with their decoupling (56 devices) would add 4 % more. The proxy of the plan had 1,800 transistors.

Runs
----

benches/standin/time_runs.sh runs each deck on its own in build/standin/, under ``/usr/bin/time -v``, and reads the elapsed time and the largest resident memory from there. A run fails on an exit code, an error line of ngspice or a missing figure, and the summary gives the reason.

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

Each run also comes as RUN_klu, which takes KLU in place of Sparse 1.3 (``-D use_klu``), and as RUN_klu_rshunt, which adds a 1 TΩ shunt from every node to ground (``-D use_rshunt``). The plain runs keep the defaults of ngspice. Without names, time_runs.sh runs the four RUN_klu_rshunt runs.

- The record holds 5 cycles of a full-scale sine in 64 samples, 15.6 MHz. An odd count keeps the record coherent, and 5 is the odd count next to fs / 16 (4 cycles).
- Each sample reaches D[7:0] 0.3 ns after a rising edge of CLK, and the cells take it at the falling edge. Sample 0 is the operating point.
- Without a largest step ngspice limits its step to the 5 ps print step, as the switching bench does. The dynamic run allows 50 ps and lets truncation error set the step near the edges.
- The dynamic deck saves only the outputs and the code, so memory does not grow with the unknowns.

Results
-------

This machine has 8 cores (nproc), an Intel Xeon at one thread per core, and ngspice-45. Other jobs shared it, with a load of 3 to 9 during our runs. The load before each run is in its summary, and a repeat of the same run differed by up to 15 %.

With KLU and the shunt every run converged at every point.

.. list-table:: KLU and shunt, one thread per run, tt, schematic
   :header-rows: 1

   * - run
     - elapsed (s)
     - memory (MB)
     - check of the result
   * - static_klu_rshunt, 71 points
     - 220.8
     - 361
     - 0.0003 LSB from a line through the end codes
   * - op_klu_rshunt
     - 8.9
     - 203
     - code 128 read back from the outputs
   * - mismatch_klu_rshunt, 71 points
     - 249.3
     - 361
     - 0.056 LSB from a line through the end codes
   * - dynamic_klu_rshunt
     - 311.8
     - 207
     - samples within 0.011 LSB of their codes

- The full-scale current is 1.998 mA at every code, with an LSB of 7.835 µA. The line figures only show that the stand-in steers its cells in order. The INL of the specification comes from the behavioural loop of the static bench.
- The static sweep costs 3.1 s a point, six times the 0.5 s of the plan's proxy, and 3.5 s a point with mismatch. It still falls back on gmin stepping at 31 of the 71 points, and at 46 with mismatch.
- Device evaluation takes 89 % of the static run's analysis time, so the time follows the number of devices and of Newton iterations.
- A cold ``op`` takes 8.9 s. 71 of them would take about 630 s, against 221 s for the sweep, so the plan's single sweep still wins, by less than the proxy suggested.
- The 5 ps step limit of dynamic_fine takes 7.7 times as long as dynamic, both without KLU. At three corners it would fill 91 minutes on 2 cores. The 50 ps step leaves the samples within 0.011 LSB, which is ample for the SFDR row. We have not compared the two steps for glitch energy.

The defaults of ngspice do not carry the static sweep through the decoders. At a step that flips the decoders' outputs, Newton's method fails from the last point, and ngspice falls back on gmin stepping, then source stepping and then a transient operating point.

.. list-table:: Runs without the shunt
   :header-rows: 1

   * - run
     - result
   * - static
     - failed after 2,205 s and 62,709 iterations at code 212 (point 60), where the transient operating point stopped with a time step too small
   * - mismatch
     - at code 24 (point 10) still in the transient operating point when stopped after 4 minutes
   * - static_klu
     - passed in 420.9 s, with gmin stepping at 52 of the 71 points
   * - static_klu on the extracted cells
     - at code 16 (point 8) still in the transient operating point, after a singular matrix in the row decoder, when stopped after 638 s
   * - mismatch_klu
     - at code 24 (point 10) still in the transient operating point when stopped after 13 minutes
   * - op
     - passed in 12.2 s
   * - dynamic
     - passed in 473.3 s
   * - dynamic_fine
     - passed in 3,631 s, with 65,148 time points against the 7,982 of dynamic

Before the decoders' netlists were in cells/, we ran the same stand-in with the bench decoding the code into the 65 cell inputs. Without the decoders' 628 devices the defaults converged at every point, and the static sweep took 75.0 s, the mismatch sweep 145.6 s and the dynamic run 381.7 s. It is the decoders' logic, more than their 628 devices, that makes the sweep hard.

We also ran the static and dynamic decks on the extracted netlists of the seven cells, copied to build/standin/extracted from the sign-off run of commit 87fba2e in this work tree. They carry wiring capacitors and no resistors. Each extracted run went side by side with its schematic twin, so that both met the same load.

.. list-table:: Schematic and extracted cells, KLU and shunt
   :header-rows: 1

   * - run
     - schematic (s)
     - extracted (s)
     - increase
   * - static_klu_rshunt
     - 220.8
     - 242.4
     - 10 %
   * - dynamic_klu_rshunt
     - 357.3
     - 361.0
     - 1 %

CI budget on 2 cores
--------------------

The column "now" holds what has been measured. The column "dac8" adds what we expect from the parts that are not built yet, as the next section explains.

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
     - this study, 2.1 s for the netlists and 14.8 s for the nine layouts
   * - DRC, LVS and extraction
     - 6
     - 3
     - 6
     - CI run, 44.3 s for the nine cells on 8 cores, times 4. The plan's figure for dac8
   * - unit bench, 180 Monte Carlo runs and 3 corners, with the switching and cell4 benches
     - 3
     - 2
     - 2
     - CI run, 166 s of single runs over 2 cores
   * - decoder, bias and rails benches, not in the plan
     - 0
     - 8
     - 8
     - CI run, 893 s of single runs over 2 cores
   * - static bench, 32 runs
     - 11
     - 66
     - 76
     - this study, 30 runs of 249 s and 2 of 221 s over 2 cores
   * - dynamic benches at tt, ss and ff
     - 8
     - 8
     - 9
     - this study, 3 runs of 312 s over 2 cores
   * - fault run
     - 7
     - 3
     - 3
     - CI run, 36.3 s on 8 cores, times 4
   * - total
     - 48
     - 97
     - 111
     - against the 60 allowed

The record run is ``.ci/run`` on a clean clone of commit c67afdf (unit_cell datasheet). The CI run is ``.ci/run`` on a clean clone of commit 99b374b on this machine, which took about 7 minutes while our runs loaded it.

We scaled the figures in these ways.

- Our runs each use one thread. A line of several runs takes the sum of their times over 2 cores, which assumes that sign-off keeps both cores busy. We take a CI core to be as fast as one of this machine's.
- Sign-off runs the samples and corners of a bench in parallel on the cores it has. For the spec lines we summed the single runs of the CI run, from the times of their run folders to the second, and divided by 2.
- DRC, LVS, extraction and the fault run are given for the whole check. We multiply them by 8 / 2 = 4, which overstates them, since their serial part does not shrink.
- pytest runs in one process and keeps its time. Tests have been added since c67afdf.
- The ss and ff runs are taken at the time of the tt run of the same deck. We have not timed them.
- The static line counts the plan's 32 runs. A plain tt row of its own would add 2 minutes.
- We round each line up to whole minutes. The largest run needs 370 MB, so memory does not limit two runs at a time.

Still estimates
---------------

Set-up is not timed. The layouts, DRC, LVS and extraction are timed on the nine cells alone, and the array and the top are not drawn. The prediction check (``make sizes check`` in .ci/run) has no line of its own. The static and dynamic lines come from the stand-in, and the dac8 column scales them for what it lacks.

- Extraction of the cells added 10 % to the static sweep and 1 % to the transient, and we scale by these. The extracted top adds the array's own wiring, and resistors wherever parasitics = "rc", which we have not seen.
- The bias block and the rail followers add 4 % more devices, and device evaluation sets the time, so we scale by 1.04 too.
- The static bench needs KLU and the shunt, or some other way through the decoders, which is the bench's to choose. A sweep that falls back on a transient operating point takes many times longer, and may fail.
- The fault run rebuilds and extracts the cells. Once the converter is drawn it rebuilds that too, which the 3 minutes do not hold.

The budget does not close. The stand-in gives 97 minutes against 60, and we expect about 111 on the extracted dac8. The static bench's 30 Monte Carlo runs alone take 63 minutes on the stand-in, more than the whole allowance.

Cell benches on the bias block
------------------------------

Since commit 29e5cf0 the unit, switching and cell4 benches take their lines from the extracted bias block, whose 333 devices (and the 560 of rail_decap in the switching and cell4 benches) outnumber the cell's own. We ran ``.ci/run`` on a clean clone of that commit under ``taskset -c 0,1``, so that it had two cores. It passed in 34.3 minutes. The spec and fault lines below are the sums of single runs from the times of their run folders, as above.

.. list-table:: CI of commit 29e5cf0 on 2 cores
   :header-rows: 1

   * - line
     - measured
     - before
   * - set-up, sizing, prediction check, netlists and layouts
     - 74 s together
     - not timed
   * - pytest, 293 tests
     - 231 s. The cascode gate test took 136 s in a run of its own on 8 cores
     - about 20 s
   * - DRC, LVS and extraction, nine cells
     - 73 s
     - 44.3 s on 8 cores
   * - unit bench, 183 runs
     - 561 s, about 3 s a run
     - about 0.4 s a run (our trial)
   * - switching bench, 3 runs
     - 514 s
     - 4.4 s a run with bench sources for the lines (tt, our trial)
   * - cell4 and bias benches
     - 63 s
     -
   * - decoder bench, 3 runs
     - 778 s
     - 713 s
   * - rails bench, 1 run
     - 176 s
     -
   * - spec check, all benches on 2 cores
     - 1,122 s
     -
   * - fault check, six entries
     - 554 s, 551 s of it the half_unit_length fault's 180 unit runs one after another
     - 36.3 s on 8 cores
   * - whole ``.ci/run``
     - 2,056 s
     - about 7 minutes on 8 cores

- The extracted bias block costs the unit bench about 1.6 s a run on an idle core, most of it in expanding and parsing the kit's device subcircuits. rail_decap would add about 3 s more, so the unit bench leaves it out (unit_cell datasheet, section Benches).
- The fault check runs the 180 samples of its row one after another, so the unit bench's time counts in full there.
- The switching bench keeps its 5 ps step. With a 50 ps largest step it ran in 37 s, but it read 11 % of I_u on the wrong output against 1.4e-4 % at 5 ps, so the larger step is not usable for the steering rows.

Against the plan's budget of 60 minutes, the 34.3 minutes leave about 26 for the static bench (12 in the plan), the dynamic benches (9), the top's DRC, LVS and extraction, and the top's redraw in the fault run. That no longer leaves the plan's margin. The plan shortens the decoder bench first.

Arrays and sized drivers
------------------------

Commit b8ae39d added source_array and switch_array with their checks, the array bench, and switching rows for cell_2u and cell_4u in the switching deck. Each slice's latch and driver are now sized for its own switch pairs, which grew the rails' decoupling and the bias block's followers. We ran ``.ci/run`` on a clean clone of that commit under ``taskset -c 0,1``. It passed in 44.6 minutes, against 34.3 minutes for commit 29e5cf0. The steps come from the times of the files that each step writes, and the bench lines are sums of single runs from the times of their run folders, as above.

.. list-table:: CI of commit b8ae39d on 2 cores
   :header-rows: 1

   * - line
     - measured
     - commit 29e5cf0
   * - set-up
     - 20 s
     -
   * - pytest, 442 tests
     - 368 s
     - 231 s, 293 tests
   * - process data and sizing
     - 45 s
     -
   * - prediction check
     - 65 s
     -
   * - netlists and layouts, eleven cells
     - 53 s
     - 74 s with set-up, sizing and check
   * - DRC, LVS and extraction, eleven cells
     - 65 s, 73 s and 119 s
     - 73 s together, nine cells
   * - unit bench, 183 runs
     - 779 s, 4.3 s a run
     - 561 s
   * - switching bench, 3 runs
     - 813 s
     - 514 s
   * - decoder bench, 3 runs
     - 919 s
     - 778 s
   * - rails bench, 1 run
     - 212 s
     - 176 s
   * - bias and cell4 benches
     - 89 s
     - 63 s
   * - array bench, 33 runs
     - 265 s, 8.0 s a run
     -
   * - spec check
     - 1,553 s
     - 1,122 s
   * - fault check, six entries
     - 562 s
     - 554 s
   * - sign-off, its checks side by side
     - 2,115 s
     -
   * - whole ``.ci/run``
     - 2,679 s
     - 2,056 s

- source_array's extraction with wire resistance takes most of the extraction line. It gives 44,610 resistors, 42,438 of them on VSS. The array bench runs on KLU, which took 9 s at tt where Sparse 1.3 took 13 minutes.
- The switching bench now holds three cells on one bias block and one rail_decap, and each run costs about 100 s more than before. In a trial at tt on 8 cores the two added cells cost about 55 s a run. We have not measured apart the share of the larger rail_decap (640 extracted devices) and bias block (347).
- The unit bench takes about 1.2 s a run more than in the run of commit 29e5cf0. Its deck changed only in the bias block's 14 more devices, and we have not found the cause.
- The layouts of the two arrays take about 5 s each, so the fault run's redraw grew by seconds (R13).

The 44.6 minutes leave about 15 of the plan's 60 for the static bench (12 in the plan), the dynamic benches (9), the top's checks and its redraw in the fault run. The budget does not close with the top as planned. The decoder bench, at 919 s of runs, is the first line that the plan shortens. The unit bench's 183 runs come next in size.

The converter's top and a shorter decoder bench
-----------------------------------------------

Two later changes move these lines, and neither has a 2-core CI run yet.

- The decoder bench runs 28 code changes in place of 64. In ``signoff sim -j 2 signoff/dac8.toml decoder`` in the work tree of commit 906cd5f its three ngspice runs took 434 s against 1,011 s for the full count, with the same figures (Thermometer decoders and local gate, section Bench).
- dac8 joins the sign-off with density = true and parasitics = "rc". Its rc extraction gave 71,198 resistors and took about 8 to 9 minutes alone in runs of our own configuration on 8 cores (504 s for dac8 and the bias block together, with other jobs on the machine), against 10 minutes that the plan gives all DRC, LVS and extraction. Its DRC with the density rules took 78 s and its LVS 43 s in the same run.

Static bench on the extracted converter
---------------------------------------

benches/static.py runs one DC sweep over the seven codes of the plan. We ran it on the extracted dac8 of commit 704c9b7 (the rc netlist that ``signoff sim`` wrote for the bench) and on a flat copy of cells/dac8.spice, which a scratch script of ours wrote with the extracted net names and which is not in the repository. Each run had one thread, KLU and the 1 TΩ shunt. Other runs of ours shared the machine, with a load of 8 to 11.

Every run in the first table fed VDDD through a 0 V source of the bench, so that the bench could read the pin's current. That source turned out to be what stalled the sweeps, as the second table shows.

.. list-table:: One static run
   :header-rows: 1

   * - netlist
     - equations
     - result
   * - flat schematic, tt
     - 24,039
     - 93 s. A repeat under ngspice's rusage counted 4,372 Newton iterations
   * - extracted, as written, tt samples 1 to 8 side by side
     - 41,898
     - none had finished after 10 minutes, and we stopped them
   * - extracted, code 0 alone, as written
     - 41,898
     - no operating point after 49 minutes of gmin stepping, and we stopped it
   * - extracted without capacitors, code 0 alone
     - 41,898
     - 169 s, with 444 iterations, 125 s of them in the factorisations
   * - extracted without capacitors, ss
     - 41,898
     - failed after 12 minutes: gmin stepping, source stepping and the transient operating point all failed at code 0
   * - extracted without capacitors, tt
     - 41,898
     - failed at code 0 after 22 minutes, in the same way
   * - extracted without capacitors, tt sample 1
     - 41,898
     - code 0 solved by gmin stepping, then failed at code 3 after 21 minutes
   * - extracted with each coupling capacitor split to ground, tt sample 1, transient operating point alone
     - 41,898
     - failed at code 0 after 35 s, with a time step too small at IREF
   * - extracted with each coupling capacitor split to ground, tt sample 1, as the bench runs it
     - 41,898
     - code 0 solved by gmin stepping, then failed at code 3 after 22 minutes, with a time step too small at IOUTP

The extracted netlist holds 3,964 devices, 71,193 resistors and 48,802 capacitors. Its factors hold 1,526,552 fill-in entries where the schematic's hold 34,533, so an iteration costs about ten times as much. The sweep flips the decoders at every code, where ngspice falls back on gmin stepping, so a code costs some 600 iterations at either level.

- The fill comes from VSS. Its 55,889 resistors join 4,235 pieces, with values from 2 mΩ to 10\ :sup:`15` Ω, and one piece has resistors to 678 others. A minimum-degree count of ours on the graph of nets gave 488,527 fill pairs and 109 million operations a factorisation, and 52,808 pairs and 1.7 million with the pieces of VSS joined. VSS carries the full-scale current, so the bench must keep its resistors.
- A capacitor is open at DC, but a coupling capacitor still puts entries off the diagonal. In the first 354 iterations at code 0 the solver spent 47 s reordering with the extracted capacitors and 2.5 s without them. Without them the transient operating point, ngspice's last fallback, has no capacitance on the wiring, and that is how the ss and tt runs failed. The bench now splits each coupling capacitor into one to ground from each of its nets, which adds nothing off the diagonal, but its transient operating point still failed at the first change of code.
- Node sets from a solved code 0 brought its operating point down to 10 iterations, but ngspice spent 256 s in loading with the 13,604 node sets.
- On the schematic we tried a larger iteration limit for sweep points (itl2 = 200, 9,278 iterations), a larger gmin factor (100, 4,761 iterations) and sweeps that move the bits and VDDD in small steps between codes (gmin stepping at four or five points still, and failures). None beat the plain sweep.
- With that source the schematic sweep was not always quick either. Of nine tt Monte Carlo samples on the flat schematic, five finished in 1.5 to 2 minutes and four were still running after 40 minutes, when we stopped them. An ff run of the same deck also ran for 45 minutes. An earlier ff run, with the ammeters but before the bench fed VDDD through a 0 V source of its own, had finished in 92 s.

Without the 0 V source on VDDD, which the bench now reads at the supply's own source, the sweeps converge.

.. list-table:: Runs without the 0 V source on VDDD
   :header-rows: 1

   * - netlist
     - result
   * - flat schematic, ff, and tt sample 2, which had run for over 40 minutes with it
     - 96 s and 141 s
   * - extracted, each coupling capacitor split to ground, tt, ss, ff and tt sample 1, side by side
     - all four converged, in 18 to 20 minutes each
   * - flat schematic, tt sample 5
     - converged, but at code 4, reached by the transient operating point, the fingers on IOUTN carried 1.13 µA more than the load, and the bench's check failed the run

- Since then each code holds for two points of the sweep, and the bench reads the second, which starts from the first. Sample 5 then passed.
- With the two points, tt samples 2 to 7 of the extracted dac8 converged in 868 to 995 s each, six side by side. Their figures are in the dac8 datasheet, section Sign-off.

A sweep of the extracted dac8 thus takes 15 to 20 minutes, and 33 of them would take 4 to 5.5 hours on 2 cores, against the 12 minutes of the plan. The static bench therefore stays out of ``signoff run signoff/dac8.toml``, and its eight rows stay on signoff/pending, the two full-scale rows as true misses (dac8 datasheet, section Sign-off). signoff/dac8_static.toml adds the bench to the configuration for runs outside CI. The bench's own tests run in CI.

CI of commit cf434ad on 2 cores
-------------------------------

We ran ``.ci/run`` on a clean clone of commit cf434ad under ``taskset -c 0,1`` with an empty HOME. It passed in 39.7 minutes (2,383 s) and ended in SIGNOFF OPEN. Our static runs shared the other six cores meanwhile. The lines follow the plan's budget table. Steps come from the times of the files that each step writes, check times from report.json, and bench lines are sums of single runs from the times of their run folders.

.. list-table:: CI of commit cf434ad on 2 cores
   :header-rows: 1

   * - line of the plan
     - plan (min)
     - measured
   * - set-up (apt, two venvs)
     - 5
     - 26 s
   * - pytest and the prediction check
     - 3
     - 296 s of pytest (521 tests) and 62 s of ``similar-cells check dac8``, after 47 s of process data and sizing
   * - netlists and layouts
     - 2
     - 61 s, 8 s of it for dac8
   * - DRC, LVS and extraction
     - 10
     - 137 s, 156 s and 585 s, side by side with the benches
   * - unit, switching and cell benches
     - 2
     - 1,191 s (183 unit runs), 638 s and 23 s of runs
   * - decoder, bias and rails benches
     - 8
     - 327 s, 54 s and 185 s of runs
   * - array bench, not in the plan
     - 0
     - 275 s of runs (33)
   * - static bench, 33 runs
     - 12
     - not run in CI (section Static bench on the extracted converter)
   * - dynamic benches at tt, ss and ff
     - 9
     - not built yet
   * - fault run
     - 5
     - 529 s, six entries
   * - total
     - 56
     - 2,383 s, with the spec check at 1,360 s and the sign-off at 1,889 s

- The whole run stays inside the 60 minutes because the static and dynamic benches are not in it. Adding 33 static runs of the extracted dac8 at the times above would not fit, however short the rest became.
- The decoder bench now takes 327 s of runs against 919 s in the run of commit b8ae39d, as its shorter sequence of code changes predicted.
- The fault run redraws every layout, dac8 among them, and took 529 s against 562 s in the run of commit b8ae39d, so the top's layout script adds nothing that shows (R13).
- dac8's extraction has 71,225 resistors and 11,761 fF of wiring, and the pex line of 585 s is mostly that extraction.

CI of commit 0b4edac on 2 cores, with the column
------------------------------------------------

Commit 0b4edac adds the column's tool, netlists, benches and sign-off, and gives the IREF diode a ground of its own. We ran ``.ci/run`` on a clean clone of it under ``taskset -c 0,1`` with an empty HOME and nothing else on those cores. It passed in 48.4 minutes (2,903 s), and both sign-offs ended in SIGNOFF OPEN. Steps come from the times of the files that each step writes, check times from each report.json, and bench lines are sums of single runs from the times of their run folders.

.. list-table:: CI of commit 0b4edac on 2 cores
   :header-rows: 1

   * - line of the plan
     - budget (min)
     - measured
   * - set-up (apt, two venvs)
     - 0.5
     - 172 s
   * - pytest
     - 2.5
     - 321 s, 704 tests
   * - process data, sizing and the prediction check
     - 2
     - 48 s of process data and both sizings, 58 s of ``check dac8`` and 18 s of ``check cim16``
   * - netlists and layouts
     - 1
     - 59 s
   * - DRC, LVS and extraction
     - 7
     - 167 s, 151 s and 670 s, side by side with the benches
   * - unit, switching and cell4 benches
     - 10
     - 1,361 s (183 unit runs), 813 s and 26 s of runs
   * - decoder, bias and rails benches
     - 4.5
     - 333 s, 47 s and 221 s of runs
   * - array bench
     - 2.5
     - 279 s of runs (33)
   * - static bench
     - 16.5
     - not run in CI (dac8 datasheet, section Sign-off)
   * - glitch step of the dynamic bench
     - 2.5
     - not built
   * - fault run
     - 6
     - 521 s for the converter's six entries and 37 s for the column's one
   * - cim16 benches on the schematic
     - 5
     - 51 s (180 row runs), 246 s (33 column runs) and 163 s (3 pattern runs), 265 s of the spec check
   * - total
     - 60
     - 2,903 s, the converter's sign-off 2,076 s and the column's 302 s

- The column's benches take 460 s of runs, 265 s on two cores, inside their 5 minutes.
- Set-up and pytest sit well over their lines. Set-up installs both venvs without a pip cache, and pytest has grown to 704 tests. The plan's cut of pytest to what the project computes is not made yet.
- The extraction took 670 s against 454 s in the run of commit 1d40214, with the same dac8 layout. It runs beside the benches, so the two runs shared their cores differently, and we have not found another cause.
- The 48.4 minutes leave about 12 for the static bench (16.5 in the plan) and the glitch step (2.5), so the budget does not close until the plan's three cuts are made.
