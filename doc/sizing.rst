Sizing method
=============

We size every current source of the converter from its linearity target by the method of Section 4 of "A 12-Bit 1-Gsample/s Nyquist Current-Steering DAC in 0.35 µm CMOS for Wireless Transmitter". The tool recomputes it for sg13_hv_nmos from the kit's mismatch library and from our own ngspice sweeps, and ``similar-cells check dac8`` holds each prediction against its own simulation. The copy of the paper we work from lacks part of Section 4 (the yield bound and equations 11 to 13). There we use the standard forms of the paper's own references: Pelgrom, Duinmaijer and Welbers, "Matching Properties of MOS Transistors", and Albiol, Gonzalez and Alarcon, "Mismatch and Dynamic Modeling of Current Sources in Current-Steering CMOS D/A Converters".

Process data
------------

``similar-cells process`` writes design/process.toml.

- It reads the mismatch coefficients from the kit's mismatch library at run time. For sg13_hv_nmos they are A_VT = 7 mV·µm and A_β = 0.5 %·µm, and the kit also draws W and L with 3 nm of absolute spread each.
- The kit draws V_T and β of each device on its own, so its coefficients are single-device ones. Pelgrom's are for the difference of a pair. The code converts once, by the named factor PELGROM_PAIR_FACTOR = √2, where equation 10 uses the paper's pair form.
- It sweeps V_GS of a 2 µm wide device at V_DS = 1.0 V for ten lengths from 0.45 to 10 µm, at tt (27 °C), ss (85 °C) and ff (−40 °C). From each sweep it takes V_T and β from the steepest tangent of √I_D, and gm/ID against drain current per square.
- It sweeps the body effect of the 0.45 µm device at source-to-body voltages from 0 to 2.5 V. The cascode and switch use it.

Unit source
-----------

The unit current is I_u = 2 mA / 255 = 7.843 µA.

- Equation 11 as published bounds σ/I at 1.04 % for 8 bits at 99.73 % yield (C = 3). It bounds the error at full scale against a line through zero.
- The endpoint-fit form σ/I ≤ 1 / (2 a √(2^N)) is our adaptation for the specification's INL (design review R7). Here a = 1.82 is the quantile of the maximum of a Brownian bridge, and the bound is 1.72 %.
- Neither bound binds. The design target of 0.8 % at ff and −40 °C does, since the unit row of the specification allows 1.0 % over a 60-sample estimate.
- The overdrive at tt is a third of the minimum output voltage (VDDA − 0.5 V at 3.0 V, so 2.5 V) less a saturation margin of 0.25 V, which gives 0.583 V. Equation 12 gives W/L from it.
- Equation 10 in its gm/ID form gives the area at the sizing corner, with the kit's edge spreads added to the β term. Equation 13 then gives W and L. The two depend on each other through gm/ID, so the tool repeats them until L settles, snaps both up to the 5 nm grid and lengthens L until the gm/ID form meets the target.

The result is W_u = 2.35 µm and L_u = 5.435 µm. The gm/ID form predicts 0.680 %, 0.588 % and 0.799 % at tt, ss and ff. The square-law form predicts 0.697 %, 0.592 % and 0.865 %, because it takes gm/ID as 2 / (V_GS − V_T), which overstates the gm/ID of a thick-oxide device at these overdrives.

Cascode, switch and gate voltages
---------------------------------

The cascode and the switches are W_u wide at the kit's least length of 0.45 µm. Every cell of n units is an n-fold copy, so every device runs at the current density of unit_cell (design review R2).

- Equations 15 and 16 give the cascode gate and the switch high level that leave each of the three stacked devices the same drain-source voltage above its overdrive at the minimum output voltage of 2.5 V.
- Each threshold is taken at the device's own source voltage from the body-effect sweep. The overdrives are V_GS − V_T from an operating point of the stack at tt.
- The two depend on each other, so the tool solves them in turn until the gates move by less than 1 mV. The result is VCAS = 2.053 V and VSWH = 2.840 V, with 0.537 V of room above each overdrive.
- The VSWH follower runs from VDDD, so the tool holds VSWH 0.3 V below the lowest VDDD of 3.0 V, which gives 2.70 V. The impedance is flat near the optimum, and the stack at tt gives 15.4 GΩ with VSWH at either level.
- VSWL lies 0.4 V below the switch threshold at the tail. It is also no higher than the driver's nmos can pull with its gate at the lowest VDDD, less 0.3 V of overdrive. That second limit binds and gives 1.779 V.
- The benches hold these values at every corner. The sizes file also gives the same solution at each corner with that corner's devices and VDDD, in [bias_corner], for the bias block to track. VCAS is then 2.053 V at tt, 2.192 V at ss and 1.897 V at ff.
- Equation 14 as published gives 11.2 GΩ for the unit at tt. With each stacked device's body transconductance added to its gm (our adaptation) it gives 14.5 GΩ. The design target is 16 MΩ per LSB (design review R8).

Switch rails
------------

A rising switch gate draws its charge from VSWH and a falling one returns it to VSWL. Each switching of a cell moves one gate up and the other down. The tool simulates each slice at tt with its own latch and driver (Current cells of 2 and 4 units, section Latch and driver) and its n switch pairs on a tail that sinks n I_u, switches it with CLK both ways, and takes the charge of each rail over the 2.1 ns from just before the falling edge of CLK.

- The unit slice moves 6.0 fC on each rail, the slice of 2 units 12.0 fC and the slice of 4 units 24.1 fC. The charge grows with the slice, since its latch and driver grow with it.
- The worst step, 0 to 255, switches all 65 cells: 1.534 pC from VSWH and as much into VSWL.
- Repeated every period at 200 MHz, that is 307 µA on average. The tool biases each follower at four times that, 1.23 mA from VDDD.
- It sizes the decoupling of each rail so that one step sags it by 25 mV, half of the 50 mV that the rails row allows. That needs 61.37 pF, more than the plan's floor of 10 pF. The sizes file gives the step of each rail that this decoupling alone would take as step_high_mv and step_low_mv.

Before each slice had its own latch and driver, the tool ran one driver with one and four switch fingers on a fixed tail and drew a straight line through the two. That gave 1.35 pC for the same step, where the rails bench of the record run of commit 29e5cf0 measured 0.96 pC. With the pair of gates moving together on one tail, as the present runs have them, the 65 slices of that design add up to 0.876 pC at ss. A run of the whole array's schematics in the rails bench's set-up at ss gave 0.861 pC.

``similar-cells check dac8`` holds the step and its charge to a run of the switch array's schematics on the bias block and rail_decap at ss (the rail step rows of build/check/dac8/report.md, and section Prediction check below). In the rails bench of the record run of commit b8ae39d, on the extracted cells, the switch array drew 1.42 pC from VSWH and returned 1.49 pC to VSWL after the step.

Segmentation
------------

The cost study of Sections 2.2 and 3 counts, for each split of the 8 bits, the current cells (each with its latch, driver and switch pair), the control lines of the thermometer decoders and their area. A decoder of k inputs drives 2^k − 1 lines, and one more input doubles its area, as in the paper's equations 1 to 4. For the paper's 9 unary bits the model gives 46 control lines in rows and columns and 21 in 3-D, the paper's counts.

The areas below use 41 µm² for a unit (source piece and switch pair of unit_cell as drawn) and 165 µm² for a cell's latch and driver. A 3-to-7 decoder is taken as 594 µm², the mean of the row and column decoders as drawn.

.. list-table:: Splits of 8 bits, from design/dac8.sizes.toml
   :header-rows: 1

   * - unary bits
     - cells
     - lines, rows and columns
     - lines, 3-D
     - analog area (µm²)
     - decoder area, rows and columns (µm²)
     - worst DNL at the yield (LSB)
   * - 4
     - 19
     - 6
     - 5
     - 13,590
     - 594
     - 0.134
   * - 5
     - 34
     - 10
     - 7
     - 16,065
     - 891
     - 0.093
   * - 6
     - 65
     - 14
     - 9
     - 21,180
     - 1,188
     - 0.064
   * - 7
     - 128
     - 22
     - 13
     - 31,575
     - 1,782
     - 0.042
   * - 8
     - 255
     - 30
     - 17
     - 52,530
     - 2,376
     - 0.024

Area grows with every unary bit, while the binary bits raise the glitch energy. The paper found 75 % unary bits to be the best balance for glitch energy. The tool picks the split of least area that has at least that share and a DNL within 0.5 LSB at the yield, which is 6 + 2, the split of the plan. Row-column decoding of 6 bits needs 14 control lines and 3-D decoding 9. We keep row-column decoding, as the plan does, because 3-D decoding saves only 5 lines and about 300 µm² at this size.

Prediction check
----------------

``similar-cells check dac8`` in the record run of commit b8ae39d (``.ci/run`` on a clean clone, on two cores) wrote build/check/dac8/report.md. Each row there names its run. The main figures are these.

.. list-table::
   :header-rows: 1

   * - prediction
     - predicted
     - simulated
     - tolerance
     - status
   * - σ/I at tt, gm/ID and square-law forms
     - 0.680 %, 0.697 %
     - 0.657 %
     - 10 %
     - met, met
   * - σ/I at ss, gm/ID and square-law forms
     - 0.588 %, 0.592 %
     - 0.570 %
     - 10 %
     - met, met
   * - σ/I at ff, gm/ID and square-law forms
     - 0.799 %, 0.865 %
     - 0.769 %
     - 10 %
     - met, listed miss
   * - R6 margin, sized design at tt, ss, ff
     - at most 0.85 %
     - 0.657 %, 0.570 %, 0.769 %
     -
     - met
   * - R6 margin, L_u halved at ff
     - at least 1.2 %
     - 1.45 %
     -
     - met
   * - yield at the published bound, error at full scale
     - 99.73 %
     - 99.73 %
     - 0.2 %
     - met
   * - yield at the endpoint bound, endpoint INL
     - 99.73 %
     - 99.80 %
     - 0.2 %
     - met
   * - operating point at tt, ss and ff (current, source overdrive, three saturation margins)
     - hand model
     - stack operating point
     - 1 %, 0.05 V
     - all 15 met
   * - equation 14, published and body forms
     - 11.2 GΩ, 14.5 GΩ
     - 15.4 GΩ
     - 20 %
     - listed miss, met
   * - equation 15, VCAS
     - 2.053 V
     - 2.403 V
     - 0.15 V
     - listed miss
   * - equation 16, VSWH
     - 2.840 V
     - 2.990 V
     - 0.15 V
     - met
   * - impedance at the chosen gates against the greatest of the sweep
     - 15.4 GΩ
     - 16.8 GΩ
     - at least 85 %
     - met
   * - rail step at ss, VSWH and VSWL
     - 25.0 mV, 25.0 mV
     - 29.9 mV, 20.2 mV
     - 20 %
     - met, listed miss
   * - rail charge of the step at ss, VSWH and VSWL
     - 1.534 pC, 1.534 pC
     - 1.417 pC, 1.422 pC
     - 20 %
     - met, met

The Monte Carlo rows simulate one unit device with mismatch, its gate on a diode of 64 mismatch-free units fed with 64 I_u, at seeds 1 to 60. The yield rows draw 10,000 arrays of the 6 + 2 converter with seed 1. The operating-point, impedance and gate rows simulate the source, cascode and switch pair at tt with the output at 2.5 V, and at each corner with the output at VDDA − 0.5 V. The rail rows step the code from 0 to 255 at ss, 3.0 V and 85 °C on the schematics of cells/, with cell_4u at m = 63 beside cell_2u and unit_cell on bias and rail_decap. They take the largest move of each rail after the edge against its value at 2.9 ns, and the array's charge from 2.9 ns to 5 ns.

The four listed misses have reasons that we understand.

- The square-law form of equation 7 reads high at ff, where the unit runs nearer moderate inversion and its gm/ID is below the square law's.
- Equation 14 as published leaves out the body transconductance of the cascode and switch, whose sources sit above their grounded bodies.
- Equations 15 and 16 split the room evenly, but the long source gains output resistance with drain voltage faster than the short cascode. The simulated optimum therefore gives the source more room and lifts both gates, by 0.35 V for VCAS and 0.15 V for VSWH. The impedance is flat near the optimum, so the chosen gates still reach 91 % of the greatest impedance.
- VSWL moves less than predicted. Its followers sink part of the falling gates' charge as it arrives, and the tool takes the step charge from its edge runs at tt, which draw more than the array does at ss.

A miss that the tool has no reason for makes the check exit with an error.
