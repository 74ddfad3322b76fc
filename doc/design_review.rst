Design review of the plan
=========================

The plan of the project was reviewed once before any design work, its static bench once more after the timing study, its compute-in-memory column a third time, and the converter's rows in CI a fourth time after the first top layout. Every fault below was fixed in the plan, and none eased a requirement or a limit. This table tracks each finding through to the test or run that covers it in this repository. A row whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by, in this repository
   * - R1
     - high
     - The column's foot diode was fed from IOUTP, which only sinks, so I_col was zero at every code.
     - IOUTP sinks from a PMOS mirror whose input a regulated stage holds inside VDDA − 0.5 V to VDDA.
     - cim16's mirror takes IIN on 16 pmos units whose gate an amplifier drives, so that IIN sits at VREF, about 0.35 V under VDDA. The column bench's row compliance holds IIN inside the window at every code from 16 to 255 at every corner in DC, on the schematic (cim16 datasheet, section Sign-off).
   * - R2
     - high
     - unit_cell ran its cascode and switch at a quarter of a unary cell's current density, so the switch low level and the impedance proved there did not hold in the array.
     - A cell of n units is an exact n-fold copy of the LSB slice, with n sources, n cascode fingers and n switch fingers.
     - cell_2u and cell_4u come from the same generator and layout script as unit_cell, and sign off in signoff/dac8.toml. The project's rows cell4_current, cell4_source_drain and cell4_tail hold the 4-unit cell's current per unit and bias points to unit_cell's at every corner, and cell4_unit_current and cell4_saturation hold its current per unit to I_u and its stack in saturation, as unit_current and unit_saturation do for unit_cell. A copy of cell_4u cut to one switch pair moved the tail by 100 to 150 mV against the 20 mV bound (Current cells of 2 and 4 units).
   * - R3
     - medium
     - The analog current counted the output currents and IREF twice.
     - Loads and IREF hang on a fixture supply of their own, and each current is counted once.
     - benches/static.py takes the VDDA pin current through its own 0 V source, each output current from its load, which hangs on a fixture supply of its own, and IREF, each once. tests/test_static.py checks the figure against a hand sum at one point. The bench runs outside CI, so dac8:spec:analog_current stays on signoff/pending (Timing of the converter's benches, section Static bench on the extracted converter). On the extracted dac8 it read 2.257 mA at tt and at most 2.299 mA (ff).
   * - R4
     - medium
     - VSWH from a 31.4 µA bias branch sagged by about 0.2 V after a 0 to 255 step.
     - VSWH and VSWL come from low-impedance followers on VDDD with at least 10 pF of decoupling.
     - The bias block drives VSWH and VSWL from pmos source followers on VDDD with a pull-up of about 1.2 mA each, and rail_decap holds about 61 pF on each rail, the tool's figure since each slice's latch and driver are sized for its own switch pairs. The project's rows rails_vswh and rails_vswl hold both rails within 50 mV by the next falling edge after a 0 to 255 step of all 65 cells at ss and 3.0 V, rails_step proves that the step took place, and rail_decoupling holds the decoupling to the tool's figure (Bias block and switch rails).
   * - R5
     - high
     - The CI budget did not close.
     - The dynamic benches are budgeted at three corners, and the static and dynamic lines are timed before the top is integrated.
     - Open. Timing of the converter's benches times the static sweep and the 64-sample transient on a stand-in of the whole converter at schematic level, which gave about 97 minutes on 2 cores against the 60 allowed. The plan's second round then planned the static bench again (R11 to R14). The 2-core run of commit cf434ad, with dac8 laid out, extracted and checked and the decoder bench shortened, took 39.7 minutes. The static bench is not in it. A sweep of the extracted dac8 takes 15 to 20 minutes, so its 33 runs would not fit (Timing of the converter's benches, sections Static bench on the extracted converter and CI of commit cf434ad on 2 cores).
   * - R6
     - medium
     - With the gate held at a fixed voltage, halving L raised σ/I by only √2, so the planted fault was often missed.
     - The unit bench feeds its gate line from a diode of 64 kit devices at W_u and L_u with mm_ok = 0, fed with 64 I_u.
     - benches/unit.sp and the fault half_unit_length in signoff/dac8.toml. The unit_cell datasheet gives both margins of the unit bench on the same 60 seeds, and ``similar-cells check dac8`` prints both margins of one unit device (Sizing method). The check report's margin on one unit device is 0.769 % at ff in the record run of commit b8ae39d, under the 0.85 % of the fix. The unit bench's 60 seeds on the extracted unit_cell read 0.882 % at ff in the same run, where the run of commit 29e5cf0 read 0.798 %. Its draw moves whenever the devices around the cell in the deck change (the unit_cell datasheet), and the bench still meets the specification's 1.0 %.
   * - R7
     - medium
     - Equation 11 bounds the error at full scale against a line through zero, which is conservative for the endpoint-fit INL of the specification.
     - The tool keeps equation 11 as published and adds the endpoint-fit form with the Brownian-bridge quantile a as a named adaptation.
     - tests/test_yield.py and ``similar-cells check dac8`` check each form against 10,000 behavioural arrays, judged by the INL definition that it models.
   * - R8
     - medium
     - The specification's 5 MΩ unit impedance allows 0.81 LSB of single-ended INL with 250 Ω loads.
     - The sizes file carries a design target of 16 MΩ per LSB at VDDA − 0.5 V.
     - The sizes file carries the equation 14 prediction beside the design target. The project's rows unit_rout_design on unit_cell and cell4_z_lsb on cell_4u hold 16 MΩ per LSB on the extracted cells.
   * - R9
     - low
     - `make netlists` wrote the committed netlists, so the comparison of committed and rebuilt netlists compared a file with itself.
     - `make netlists` writes build/netlists, and a [[rebuilt]] entry compares cells/ with it.
     - The [[rebuilt]] entries of signoff/dac8.toml, which also compare the committed process data and sizes with the ones CI rebuilds.
   * - R10
     - low
     - The column's row sources, sized at one column current, fell into weak inversion at code 1 with about 28 % spread.
     - The column's table states its lowest code, and the row source is sized there with the gm/ID form.
     - design/cim16.target.toml serves DAC codes 16 to 255, and ``similar-cells size cim16`` takes the row source's area from equation 10 in its gm/ID form at code 16. The row bench holds the row's spread at code 16 over 60 samples at every corner, and ``similar-cells check cim16`` holds the prediction to its own 60-seed run.

Second round
------------

The static bench was planned again after the timing study, and one reviewer read the changed plan with the first round and the study. The rows below track those findings in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by, in this repository
   * - R11
     - high
     - The static bench took each switch device whose source is a cell's tail. Magic lists source and drain of a symmetric device in no fixed order, so fingers dropped out, a cascode could be picked up instead, and a correct design showed about 1 LSB of DNL at the 3 to 4 carry.
     - The bench takes every device whose two diffusion terminals are a cell's tail and an output, in either order, with the sign that the order gives, and fails unless a cell of n units yields 2n devices.
     - benches/static.py picks every sg13_hv_nmos whose diffusion terminals are a cell's tail and an output, either of them a piece, in either order, and fails unless each side of a cell of n units has n fingers. tests/test_static.py covers both orders, pieces, a missing and an extra finger. The kit model's ids need not equal the device's terminal current, and on the flat schematic at ff the fingers of xu1 read 31.04 µA at code 4 where its load carried 29.48 µA. The bench therefore puts a 0 V source at each finger's drain and takes the sign from which terminal is the output. It runs outside CI (dac8:spec:inl on signoff/pending). The array bench reads each cell's current through an ammeter on its tail instead, so it picks no devices.
   * - R12
     - medium
     - Cell currents read at code 255 alone sit at VDDA − 0.5 V, so the loop hid the bow of a finite output impedance, 0.81 LSB at 5 MΩ per LSB.
     - The loop takes each cell's current on the line through its currents at two output voltages, at the voltage that each code puts on its side.
     - similar_cells/linearity.py solves each code's IOUTP current on those lines exactly. tests/test_linearity.py gives 0.808 LSB at 5 MΩ per LSB against 0.819 LSB from R_L N² / (4 Z_LSB), and 0 LSB when every cell is read at VDDA − 0.5 V alone. The array bench feeds the loop with each cell's current at VDDA − 0.5 V and VDDA − 0.25 V. benches/static.py prints carry_agreement_lsb, the transistor-level steps 3 to 4 and 127 to 128 and the INL at 128 against the loop's, and tests/test_static.py plants a step of 0.06 LSB that the loop lacks. The bench runs outside CI, so the figure is not a row yet. On the extracted dac8 it read at most 2.3e-5 LSB (dac8 datasheet, section Sign-off).
   * - R13
     - medium
     - The fault's build redraws every layout, so a slow top script would repeat inside the fault run.
     - The fault line is budgeted at 5 minutes, the top's layout script must stay fast, and the fault run is timed with the top.
     - layout/dac8.py draws the top in 8 s of the 61 s layout step. The fault run of the 2-core run of commit cf434ad, which redraws every layout, took 529 s against 562 s before the top, so the top adds nothing that shows (Timing of the converter's benches, section CI of commit cf434ad on 2 cores).
   * - R14
     - low
     - The plan counted 65 switch pairs and 0.25 pC an edge, while the slices hold 255 unit-width fingers a side.
     - The plan gives 255 fingers a side and 65 drivers, 1.3 pC in one edge, and about 54 pF on each rail.
     - The rails bench switches 63 cells of 4 units with the cells of 1 and 2 at ss and 3.0 V. The tool now sizes the rails from each slice's own latch and driver, 1.53 pC in the worst edge on 61.37 pF. In the record run of commit b8ae39d the rails stood within 13.0 mV (VSWH) and 15.5 mV (VSWL) of their quiet values at the next falling edge. ``similar-cells check dac8`` predicts the step from the decoupling against a schematic run of its own (Sizing method).

Third round
-----------

The column's part of the plan and its locked table were read by one reviewer with the requirements, the plan and the earlier rounds, hunting faults at the limits of its range, in mode changes and against its budgets. The column is built at schematic level, so each row's figure holds on the schematic item of signoff/cim16.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by, in this repository
   * - R15
     - high
     - The row source sized by equation 11 to 4.17 % sat above the table's 4.0 %, and a 60-sample estimate would read it above the bound in about two thirds of draws.
     - A design target of 3.2 % at ff and −40 °C, and the margin printed at every corner.
     - design/cim16.target.toml holds the design target, and ``similar-cells size cim16`` sizes the area for it. ``similar-cells check cim16`` holds the simulated spread at most 0.85 of the bound at every corner on the same 60 seeds, and the row bench's row_sigma holds the bound. The length that the row against the foot asks for leaves the row well under the target (cim16 datasheet, section Sizing).
   * - R16
     - high
     - Nothing set the row's overdrive from code 255, so every row was in triode at the top code.
     - The row source is sized from the highest I_col, 137.5 µA, so that it stays in saturation at ss and 3.0 V, and equation 10 then gives the area.
     - ``similar-cells size cim16`` finds W/L by runs at ss and 137.5 µA, and ``similar-cells check cim16`` holds the row source and the x switch in saturation at codes 16 and 255 at every corner. The fault row_at_unit_density of signoff/cim16.toml draws the row source at the DAC unit's density and must fail gain_corners.
   * - R17
     - high
     - The compute current summed on the write bit line, which could not pull a stored one below the latch's trip point, so every written zero was lost.
     - A compute line CL that only the x switches touch. BL and BLB serve the write drivers alone.
     - tests/test_cim16_netlists.py holds the x switches alone on CL and BL and BLB on the access devices and drivers alone. The pattern bench writes and reads back all-zero, all-one, checkerboard and walking-one patterns at every corner.
   * - R18
     - medium
     - The overhead row subtracted a current that the VDDA pin never carries, so a stage drawing 2 mA passed.
     - The VDDA pin current through its own 0 V source less the fixture current into the mirror input, all rows on, code 255.
     - benches/cim_column.sp reads VDDA through a 0 V source of its own, and tests/test_cim16_benches.py checks the figure against a hand sum and a case at 0.26 mA that exceeds the bound.
   * - R19
     - medium
     - A foot of one row device scaled every row by its own error, so the gain spread was about 4.1 % and 13 to 22 % of dice missed ±5 %.
     - A foot of 16 row devices, four in series by four in parallel, and the gain row over the 30 samples.
     - The generator draws the foot as 16 devices of the row source, each with its own mismatch, and tests/test_cim16_netlists.py holds it. The column bench's gain row runs over 30 samples at tt and at every corner. The stack of four carries more than one row source in the kit's model, which sets most of the gain error (cim16 datasheet, section Sign-off).

Fourth round
------------

The first top layout read a full scale of up to 2.31 mA, and one static run of the extracted dac8 took 15 to 20 minutes. The plan then gave the IREF diode a ground of its own, set a cost of 60 s for a static run, let most Monte Carlo samples read two codes, and gave a new budget. One reviewer read the change with the earlier rounds. R20 to R22 belong to the static bench's move into CI, which is not made yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by, in this repository
   * - R20
     - high
     - The 2-core budget did not close once the static, column and dynamic benches joined CI, about 90 minutes against 60.
     - Every line at or above its measured value less a measured cut, the glitch step alone in CI and the SFDR record outside it.
     - Open. The static bench runs outside CI (signoff/dac8_static.toml), the dynamic benches are not built, and none of the three cuts is made. The column's benches run in CI (Timing of the converter's benches).
   * - R21
     - medium
     - The iteration targets alone give a corner run of about 99 s, and node sets on the state nets would clamp them to the first code.
     - A factorisation of 0.05 s, helpers at the first point of each code and at the cold start, node sets on the bias lines alone, and itl2 above the targets.
     - Open. benches/static.py holds each code for two points and reads the second, but has no helpers yet. The plan's run on the extracted dac8 of commit c3e978b spent 0.197 s a factorisation.
   * - R22
     - medium
     - Samples that read codes 128 and 255 alone would leave the carry agreement to the corner runs, which have no mismatch.
     - Sample 1 reads all seven codes and holds the agreement row with mismatch.
     - Open as planned. Every run of benches/static.py still reads all seven codes, so carry_agreement_lsb is printed at every sample of the runs outside CI. The pytest case with a misordered loop is not written yet.

   * - R23
     - high
     - The rail followers' 2.3 mA and the IREF diode shared a 0.24 µm ground line, which lifted the diode's sources 41 mV above the array's, so every source copied 14 % more than I_u.
     - The diode returns on a line of its own to the source array's VSS band next to its centre row, and the followers return to the VSS pin on another.
     - The bias cell's port VSSREF takes the diode's four sources alone, and tests/test_dac8.py holds it on VSS at the top with nothing else on it. In dac8 it runs on a line of its own into the band, and the block's VSS goes to the pin on a Metal5 bus and wide lines (dac8 datasheet, sections Layout and The reference's ground). benches/static.py prints reference_ground_mv, the diode's sources against the VSS pin at code 255, and full_scale_error_pct, and signoff/dac8_static.toml holds them to 2 mV and 3 % until the bench runs in CI. tests/test_static.py finds the diode's sources by name in a case netlist and fails a netlist without them or without VSS. In the runs outside CI on the layout of commit 3688a6d the full scale read 1.997 mA at tt, ss and ff and 1.983 to 2.004 mA over tt samples 1 to 7, and the reference's ground at most 1.096 mV. The line of its own was not enough alone: the followers still lifted the block's ground, and the diode's body with it, by 39 mV on the block's own track, and the full scale read 3 to 4 % low until the Metal5 bus carried them.
