cim16 datasheet
===============

cim16 is a 16-row current-mode compute-in-memory column that the 8-bit DAC drives. Each row stores one weight bit w_i and sinks I_col from the compute line CL when its input bit x_i and its weight are both one, so the column computes I_CL = I_col · Σ x_i w_i. I_col is the DAC's IOUTP divided by 16. The tool sizes the column (``similar-cells size cim16``) from design/cim16.target.toml, generators/cim16.py writes its netlists, and signoff/cim16.toml holds it to the column's table of the specification. The column has no layout yet, so every row runs on the schematic, and its layout is a later release.

Circuit
-------

- Mirror. IOUTP sinks code · I_u from the input IIN. Sixteen unit pmos on the input side and one on the output side share the gate PG, so the output gives I_col = IOUTP / 16. The units run in saturation near its edge at the highest current at ss, and a pmos cascode under the output unit, its gate VC from a replica diode under VREF, holds the output unit's drain near IIN.
- Regulated input. A diode-connected input unit would hold IIN about 1.2 V under VDDA at 2 mA, outside the DAC's compliance of VDDA − 0.5 V (design review R1). An amplifier drives PG instead, so that IIN sits at VREF, about 0.35 V under VDDA. Two nmos source followers shift IIN and VREF down by one V_GS into a five-transistor amplifier with an nmos pair and a pmos mirror load, because the pair's output could not otherwise reach the 1.9 V that PG needs at ss. A MIM capacitor from PG to IIN makes PG the loop's dominant pole.
- Bias. One rhigh resistor from VDDA into an nmos diode sets about 9.7 µA, which the amplifier's tail, both followers' sinks and the reference branch copy 1:1. The reference branch is a second rhigh resistor from VDDA to VREF, with the replica diode and its sink under it.
- Foot. I_col flows into a diode of 16 row-source devices, four in series by four in parallel, which keeps a row's W/L and a quarter of its spread (design review R19). It sets the gate line VG of the 16 row sources.
- Rows. Each row's source (gate VG) sinks its current through the w switch, whose gate is the stored bit Q, and the x switch, whose gate is X and whose drain is CL. Only the x switches touch CL (design review R17). A six-transistor latch on VDDD holds the bit, and two access nmos write it from the bit lines BL and BLB while the row's word line WL is high.
- Dump switch. Each row also has a dump switch of the x switch's size from the node between its w and x switches to VDDA, gated by the inverse of X from an inverter in the row. The row's current then steers between CL and VDDA and the row source's drain holds its voltage. Without it the drain fell to 0 V while x was low and jumped about 2 V when x rose, which kicked VG by 105 to 113 mV through the 16 gate-drain capacitances, and I_CL took 95 to 106 ns to settle at code 16 against the 20 ns of the table. This is a change to the plan's row. VDDA carries the current of every row whose x is low.
- Write drivers. Two inverters on VDDD drive BLB from the data input D and BL from BLB.

.. list-table:: Ports of cim16
   :header-rows: 1

   * - port
     - direction
     - description
   * - IIN
     - in
     - the mirror's input, which the DAC's IOUTP sinks code · I_u from, held inside VDDA − 0.5 V to VDDA at a steady code. A step of the DAC code pulls it below VDDA − 0.5 V until the regulation amplifier has slewed, the longer the larger the step.
   * - CL
     - out
     - compute line, I_CL = I_col · Σ x_i w_i, specified at VDDA − 0.5 V
   * - D
     - in
     - data of the row being written
   * - X1 to X16
     - in
     - input bits, 3.3 V CMOS levels
   * - WL1 to WL16
     - in
     - word lines, a row is written while its line is high
   * - VDDA
     - supply
     - mirror, amplifier, bias and the dump switches
   * - VDDD
     - supply
     - latches, row inverters and write drivers
   * - VSS
     - supply
     - ground and substrate

.. list-table:: Ports of cim_row
   :header-rows: 1

   * - port
     - description
   * - CL
     - compute line, on the x switch's drain
   * - X
     - input bit
   * - WL, BL, BLB
     - word line and bit lines of the latch
   * - VG
     - gate line of the row source, from the foot
   * - VDDA, VDDD, VSS
     - supplies, VDDA on the dump switch's drain

Sizing
------

``similar-cells size cim16`` reads the target, the process data and the DAC's I_u from design/dac8.sizes.toml, and writes design/cim16.sizes.toml. The column serves DAC codes 16 to 255, so I_col runs from 7.84 µA to 125 µA, and to 137.5 µA at the DAC's upper full scale of 2.2 mA. The row source is sized in three steps, from the top of that range down (design review R16).

1. W/L. At ss, 3.0 V and 137.5 µA, with CL at VDDA − 0.5 V and both switch gates at VDDD, the row source must keep 0.4 V of V_DS over the model's V_DSsat. Runs of one row on the Renard steps 1.0, 1.6 and 2.5 keep 0.054, 0.323 and 0.518 V, so W/L is 2.5, with 1.19 V of overdrive and its drain at 1.34 V.
2. Area. Equation 10 in its gm/ID form at code 16, ff and −40 °C gives 4.0 µm² for the design target of 3.2 % (design review R15), that is W 3.16 µm and L 1.26 µm.
3. Length. One row under a foot of the same devices, fed with an ideal I_col, carries more than I_col at code 16, because its source sits at 1.8 to 2.5 V of V_DS while the foot's devices do not, and less at code 255, where the kit's model gives a stack of four more current than one device. The tool keeps the length whose worst error over codes 16 and 255 and the three corners is least.

.. list-table:: Row against I_col under the foot, the tool's runs
   :header-rows: 1

   * - L (µm)
     - code 16, tt / ss / ff (%)
     - code 255, tt / ss / ff (%)
     - worst (%)
   * - 1.265
     - +9.58 / +6.70 / +13.2
     - −1.52 / −3.50 / −0.66
     - +13.2
   * - 2
     - +4.46 / +3.02 / +6.08
     - −2.00 / −2.67 / −2.59
     - +6.08
   * - 3, kept
     - +1.76 / +1.03 / +2.45
     - −2.45 / −2.45 / −3.71
     - −3.71
   * - 4
     - +0.44 / +0.05 / +0.72
     - −2.70 / −2.41 / −4.27
     - −4.27

The row source is therefore 7.5 µm by 3 µm, 5.6 times the area of step 2, and predicts 1.21 % at code 16 at ff against the 4.0 % bound. The mirror unit's width comes from the saturation condition at ss, 137.5 µA a unit at V_SD = VDDA − VREF = 0.30 V, and a run of the mirror at ss and code 280.5 leaves both units 0.07 V above V_SDsat. The other sizes are design choices of the tool, which checks them against the kit's ranges.

.. list-table:: Devices with the present sizes
   :header-rows: 1

   * - devices
     - type
     - W × L (µm)
     - count
   * - row source, and the foot's devices
     - nmos
     - 7.5 × 3
     - 1 a row, 16 in the foot
   * - x, w and dump switches
     - nmos
     - 4 × 0.45
     - 3 a row
   * - row's inverter of X
     - nmos, pmos
     - 1 × 0.45, 2 × 0.4
     - 1 each a row
   * - latch
     - nmos, pmos
     - 1 × 0.45, 0.5 × 1
     - 2 each a row
   * - access devices
     - nmos
     - 1 × 0.45
     - 2 a row
   * - write drivers
     - nmos, pmos
     - 4 × 0.45, 8 × 0.4
     - 2 inverters
   * - mirror unit
     - pmos
     - 140 × 1 in 14 fingers
     - 16 input, 1 output
   * - cascode, replica diode
     - pmos
     - 100 × 0.5 in 10 fingers, 7.3 × 0.5
     - 1 each
   * - followers, pair, load
     - nmos, nmos, pmos
     - 4 × 1, 4 × 1, 4 × 2
     - 2 each
   * - bias diode, tail and sinks
     - nmos
     - 8 × 2
     - 5
   * - bias and reference resistors
     - rhigh
     - 1 × 173, 1 × 23.3
     - 1 each
   * - Miller capacitor
     - cap_cmim
     - 36 × 36
     - 1

``similar-cells check cim16`` holds each prediction against its own simulation in build/check/cim16/report.md: the row's spread at code 16 over 60 seeds at tt, ss and ff with the R15 margin of 0.85 of the bound, equation 11 for 16 levels in both forms against 10,000 behavioural columns, and the operating points of the row source and both switches at codes 16 and 255 at every corner. The w switch sits in triode at every point, at 0.05 to 0.19 V of V_DS, which costs headroom but not accuracy, since the row source under it stays in saturation.

Benches
-------

signoff/cim16.toml runs three benches on the schematics in cells/ at tt, ss and ff, each with the fixtures that stand for the parts outside the column.

.. list-table::
   :header-rows: 1

   * - bench
     - cell
     - what it does
   * - row, benches/cim_row.sp
     - cim_row
     - One row at code 16 on a foot of 16 devices without mismatch fed with 7.84 µA, x high, its latch written to one, CL at VDDA − 0.5 V. It prints I_row, whose spread over 60 samples at each corner is the row_sigma row.
   * - column, benches/cim_column.sp and cim_column_post.py
     - cim16
     - Every weight written to one. A fixture sinks code · I_u from IIN, with 1 pF on IIN for the DAC's output. One DC sweep steps x from no row to all 16 at codes 16 and 255, and gives the INL and DNL of the 17 levels (endpoint fit, the worst of the two codes) and the gain, I_CL of 16 rows against IOUTP. A second sweep runs the fixture from code 16 to 255 for the compliance margin and the overhead at code 255. A transient at code 16 steps x from no row to all rows with 100 ps edges, and the settling time runs from the middle of the x edge until I_CL stays within 0.5 LSB of its final value.
   * - pattern, benches/cim_pattern.sp and cim_pattern_post.py
     - cim16
     - All-zero, all-one, checkerboard and walking-one patterns written row by row through the write drivers, with WL high for 5 ns, and each row read back alone through the compute path. A bit reads one when I_CL exceeds half of I_col. It prints the count of wrong bits over 304 reads.

- The column bench writes its latches with WL high before each sweep and the transient, because a nodeset with WL low let every latch settle at zero when ngspice's first Newton solve failed.
- The overhead is the VDDA pin current through its own 0 V source less the fixture current (design review R18). The dump switches carry no current at code 255 with every row on.
- The pattern bench writes one row at a time. With eight rows written at once the write driver lost BLB, and no zero was written.

Sign-off
--------

The figures come from ``.ci/run`` on a clean clone of commit 0b4edac under ``taskset -c 0,1``, which ran ``signoff run signoff/cim16.toml`` after the converter's and ended in SIGNOFF OPEN. We call it the 2-core run of commit 0b4edac. Every row holds on its schematic item, and its layout item stands on signoff/pending, since the column's layout is a later release.

.. list-table:: Rows of the column on the schematic, 2-core run of commit 0b4edac
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
     - samples, worst
   * - row_sigma, row spread at code 16
     - at most 0.040
     - 0.0102
     - 0.0090
     - 0.0116
     - 60 at each corner
   * - levels_inl (LSB)
     - at most 0.5
     - 2.0e-5
     - 5.1e-7
     - 8.8e-7
     - 0.046, tt sample 12
   * - levels_dnl (LSB)
     - at most 0.5
     - 2.0e-5
     - 5.1e-7
     - 8.8e-7
     - 0.033, tt sample 16
   * - gain, I_CL of 16 rows against IOUTP (%)
     - within ±5
     - 2.38
     - 2.30
     - 3.67
     - 4.27, tt sample 29
   * - compliance margin (mV)
     - at least 0
     - 151.7
     - 200.5
     - 99.3
     -
   * - settling at code 16 (ns)
     - at most 20
     - 0.223
     - 0.257
     - 0.211
     -
   * - overhead at code 255 (mA)
     - at most 0.25
     - 0.175
     - 0.174
     - 0.174
     -
   * - pattern, wrong bits
     - 0
     - 0
     - 0
     - 0
     -

- The gain error is the worst of codes 16 and 255. Without mismatch it is positive at code 16 and negative at code 255 at every corner, from the row against the foot (section Sizing), and the mirror adds under 0.6 %.
- The corner rows of INL and DNL judge little, since the 16 rows are alike without mismatch. The Monte Carlo rows at tt carry the linearity.
- The fault row_at_unit_density draws the row source at the DAC unit's current density (design review R16). It read 40.6 % of gain error at ss and was caught.
- ``similar-cells check cim16`` in the same run met 27 predictions, with 3 listed misses (the square-law form of the row's spread) and none without a reason.
- The crossings of the specification's ranges are in Crossings, section The compute-in-memory column.

Open points
-----------

- The gain error comes within 0.7 % of its bound over the 30 samples at tt, and within 0.6 % at the crossing of ss and −40 °C (Crossings). Its largest part is systematic, the 4 × 4 foot against one row source. The table has no Monte Carlo at ss or ff, and we have not run one.
- A write disturbs the gate line. When Q flips, the row source's drain moves as it did with x before the dump switch, and a row read right after a write carried 0.87 to 1.21 times I_col at tt in the pattern bench, against 0.5 as the read threshold. A compute that follows a weight write at once is off by up to about 20 % a row until VG recovers. No row of the table covers this.
- The write drivers write one row at a time. They lost BLB with eight rows on at once.
- The drop from VDDA to VREF is a share of VDDA less the bias diode's V_GS, so IIN sits 0.30 V under VDDA at ss and 0.40 V at ff, and the compliance margin is least at ff, 99 mV. We have not drawn the amplifier's offset over samples.
- The 1 pF on IIN stands for the DAC's output and is our estimate. The regulation loop's phase margin stayed between 77 and 88 degrees with 0 to 3 pF there in the schematic study that chose the sizes, outside the repository.
- A large step of the DAC code fails the window. The amplifier slews PG through the Miller capacitor, so IIN leaves the DAC's output range and I_CL must settle again before a compute is valid. No row of the table covers this.
