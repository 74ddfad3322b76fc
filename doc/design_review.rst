Design review of the plan
=========================

The plan of the project was reviewed once before any design work. Every fault below was fixed in the plan, and none eased a requirement or a limit. This table tracks each finding through to the test or run that covers it in this repository. A row whose part is not built yet says so.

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
     - Not built yet. The compute-in-memory column stands as cim16:all in signoff/pending.
   * - R2
     - high
     - unit_cell ran its cascode and switch at a quarter of a unary cell's current density, so the switch low level and the impedance proved there did not hold in the array.
     - A cell of n units is an exact n-fold copy of the LSB slice, with n sources, n cascode fingers and n switch fingers.
     - cell_2u and cell_4u come from the same generator and layout script as unit_cell, and sign off in signoff/dac8.toml. The project's rows cell4_current, cell4_source_drain and cell4_tail hold the 4-unit cell's current per unit and bias points to unit_cell's at every corner, and cell4_unit_current and cell4_saturation hold its current per unit to I_u and its stack in saturation, as unit_current and unit_saturation do for unit_cell. A copy of cell_4u cut to one switch pair moved the tail by 100 to 150 mV against the 20 mV bound (doc/cells.rst).
   * - R3
     - medium
     - The analog current counted the output currents and IREF twice.
     - Loads and IREF hang on a fixture supply of their own, and each current is counted once.
     - Not built yet. The static bench comes with the converter's top (dac8:spec:analog_current in signoff/pending).
   * - R4
     - medium
     - VSWH from a 31.4 µA bias branch sagged by about 0.2 V after a 0 to 255 step.
     - VSWH and VSWL come from low-impedance followers on VDDD with at least 10 pF of decoupling.
     - The bias block drives VSWH and VSWL from pmos source followers on VDDD with a pull-up of about 1 mA each, and rail_decap holds about 54 pF on each rail. The project's rows rails_vswh and rails_vswl hold both rails within 50 mV by the next falling edge after a 0 to 255 step of all 65 cells at ss and 3.0 V, rails_step proves that the step took place, and rail_decoupling holds the decoupling to the tool's figure (doc/bias.rst).
   * - R5
     - high
     - The CI budget did not close.
     - The dynamic benches are budgeted at three corners, and the static and dynamic lines are timed before the top is integrated.
     - Open. doc/timing.rst times the static sweep and the 64-sample transient on a stand-in of the whole converter at schematic level. The corrected budget comes to about 97 minutes on 2 cores against the 60 allowed, mostly from 32 static runs of about 4 minutes each. The sweep also converges through the decoders only with KLU and a shunt. The static bench has to be planned again before the top is integrated. doc/unit_cell.rst records the time of each sign-off check.
   * - R6
     - medium
     - With the gate held at a fixed voltage, halving L raised σ/I by only √2, so the planted fault was often missed.
     - The unit bench feeds its gate line from a diode of 64 kit devices at W_u and L_u with mm_ok = 0, fed with 64 I_u.
     - benches/unit.sp and the fault half_unit_length in signoff/dac8.toml. doc/unit_cell.rst gives both margins of the unit bench on the same 60 seeds, and ``similar-cells check dac8`` prints both margins of one unit device (doc/sizing.rst). In the record run of commit 29e5cf0 the sized design meets 0.85 % at every corner, with 0.798 % at ff. The record run of commit c67afdf read 0.870 % at ff, and doc/unit_cell.rst explains why the same seeds moved.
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
     - Not built yet (cim16:all in signoff/pending).
