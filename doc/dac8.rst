dac8 datasheet
==============

dac8 is the whole 8-bit current-steering converter, built from the signed-off cells without changing any of them. 63 unary cells of 4 I_u take the six MSBs through a row-column thermometer decoder, and cells of 1 and 2 I_u take the two LSBs through a dummy decoder of the same depth. I_u is 2 mA / 255 = 7.843 µA. Each cell has its own latch and reduced-swing driver, and the bias block sets every line from the reference current IREF.

generators/dac8.py writes its schematic and layout/dac8.py draws it from the built layouts of the cells in build/gds, so ``make layout`` must draw the cells first, as its order does.

Operation
---------

- D7 to D0 change just after a rising edge of CLK, and the decoders settle while CLK is high.
- Every latch is transparent while CLK is low, so every cell switches at the falling edge on settled data.
- IOUTP carries code · I_u and IOUTN the rest of the full scale. Each output is specified with 250 Ω to a supply at the VDDA voltage, so it swings from VDDA − 0.5 V to VDDA.
- The supplies are 3.0 V to 3.6 V, from −40 °C to 85 °C. The sign-off corners are tt (3.3 V, 27 °C), ss (3.0 V, 85 °C) and ff (3.6 V, −40 °C).

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - edge and metal
     - description
   * - D7 to D0
     - in
     - top, Metal3
     - input code, 3.3 V CMOS levels, changing within 0.5 ns after a rising edge of CLK
   * - CLK
     - in
     - top, Metal4
     - update clock, 200 MHz, latches transparent while low
   * - IOUTP, IOUTN
     - out
     - top, Metal2
     - complementary current outputs, IOUTP = code · I_u
   * - IREF
     - in
     - bottom, Metal4
     - reference current, 31.4 µA (4 I_u) sunk into the chip
   * - VDDA
     - supply
     - bottom, Metal4
     - analog supply of the bias branches
   * - VDDD
     - supply
     - top, Metal2
     - digital supply of the decoders, latches, drivers and rail followers
   * - VSS
     - supply
     - bottom, Metal5
     - ground and substrate, and the return of the full-scale current

Sign-off
--------

The sign-off figures come from ``.ci/run`` on a clean clone of commit 1d40214 under ``taskset -c 0,1``, which ran ``signoff run signoff/dac8.toml`` on the extracted layout and ended in SIGNOFF OPEN after 35.8 minutes. We call it the 2-core run of commit 1d40214. Figures from earlier runs name their own.

.. list-table:: Checks of dac8 in the 2-core run of commit 1d40214
   :header-rows: 1

   * - check
     - result
   * - DRC, with the density rules
     - no violation, 0 density rules missed
   * - LVS
     - 3,083 devices and 15 ports match
   * - extraction with wire resistance
     - 75,084 resistors and 11,802 fF of wiring
   * - rebuilt schematic
     - cells/dac8.spice equals the rebuilt one

The eight converter rows of the specification are measured by benches/static.py. A sweep of the extracted dac8 takes 15 to 20 minutes, so the bench runs outside CI and signoff/pending holds all eight (Timing of the converter's benches, section Static bench on the extracted converter). signoff/dac8_static.toml adds the bench to the configuration with two rows of our own, which join signoff/dac8.toml with the bench.

- reference_ground holds the IREF diode's sources within 2 mV of the VSS pin at code 255 (static.reference_ground_mv). The extraction puts the pin's node at the middle of the source array's bottom band, under the pin's label.
- full_scale_design holds the full-scale current within 3 % of 2.0 mA (static.full_scale_error_pct), which leaves the specification's 10 % to mismatch and the reference.

We ran the bench on the layout of commit 3688a6d with these two commands, the first for tt and tt samples 1 to 7, the second for ss and ff. Each run had one thread, and every run passed the bench's check of the fingers against the loads.

.. code-block:: none

   signoff sim signoff/dac8_static.toml static --corner tt --samples 7 -j 8
   signoff sim signoff/dac8_static.toml static --corner ss,ff --samples 0 -j 2

.. list-table:: Converter rows on the extracted dac8 of commit 3688a6d, outside CI
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
     - tt samples 1 to 7, worst
   * - INL (LSB)
     - at most 0.5
     - 0.00090
     - 0.00081
     - 0.0011
     - 0.160, sample 7
   * - DNL (LSB)
     - at most 0.5
     - 0.00056
     - 0.00048
     - 0.00066
     - 0.043, sample 7
   * - full-scale current (mA)
     - 1.8 to 2.2
     - 1.997
     - 1.997
     - 1.997
     - 1.983, sample 4
   * - analog current (mA)
     - at most 3
     - 2.055
     - 2.055
     - 2.055
     - 2.062, sample 7
   * - full-scale error, our row (%)
     - at most 3
     - 0.15
     - 0.17
     - 0.14
     - 0.87, sample 4
   * - reference ground, our row (mV)
     - at most 2
     - 1.093
     - 1.091
     - 1.095
     - 1.096, sample 1

- Every row meets its bound in every run. The 30 samples of the Monte Carlo rows were not run, and the rows stay on signoff/pending until the bench runs in CI.
- The carry agreement, the transistor-level steps 3 to 4 and 127 to 128 and the INL at 128 against the loop's, read at most 1.0e-5 LSB (sample 5), against the 0.05 LSB that the plan asks.
- On a flat copy of cells/dac8.spice of commit 704c9b7, which a scratch script of ours wrote with the extracted net names and which is not in the repository, the same bench read 0.00025 LSB of INL, 2.0005 mA of full scale and 2.060 mA of analog current at tt, and at most 0.114 LSB of INL over the first seven tt samples.

The reference's ground
~~~~~~~~~~~~~~~~~~~~~~

The first top layout read a full scale of 2.198 mA at tt and 2.240 mA at ff, and up to 2.310 mA over tt samples 2 to 7 (commit 704c9b7). The rail followers' 2.3 mA returned on the line that also grounded the IREF diode, which lifted the diode's sources 41 mV above the array's, so each source copied 14 % more than I_u (design review R23). The diode now returns on VSSREF, a line of its own, and the followers on other lines (section Layout). We reached the present drawing in three attempts, each run with the commands above.

.. list-table:: Attempts at the reference's ground
   :header-rows: 1

   * - attempt
     - drawing
     - full scale (mA)
     - reference ground (mV)
   * - 1
     - VSSREF on a line of its own, with a lone via at each turn. The block's VSS on a wide Metal3 line and Metal5 to the pin
     - 1.919 to 1.940 over tt samples 1 to 6
     - 1.565 to 1.575
   * - 2
     - as 1, with a Metal5 bus over the bias block's channel for the followers' return
     - 2.0013 at tt, 2.0004 at ss, 2.0023 at ff
     - 1.597 to 1.600
   * - 3, commit 3688a6d
     - as 2, with VSSREF 1 µm wide past the VDDD column and via arrays at its turns
     - 1.997 at every corner, 1.983 to 2.004 over tt samples 1 to 7
     - 1.084 to 1.096

In attempt 1 the diode's sources stood at the band's potential, but its body did not. An operating point at code 255 and tt of that extracted dac8, with the models' typical section, put the block's VSS and every body in the block 39.4 mV above the pin, while the diode's sources stood 1.5 mV above it. The followers' current crossed the block's 0.24 µm VSS track to its port. The lifted body lowered the diode's threshold, so each array source copied 3 to 4 % less than I_u. Attempt 2 carries the followers' current on a Metal5 bus from the followers to the block's edge (Bias block and switch rails, section Layout), and attempt 3 cuts the drop on VSSREF itself.

We checked the figure once against a hand calculation. The diode's 31.4 µA on VSSREF, whose metal and vias sum to about 22 Ω from the kit's sheet and via resistances (88 mΩ per square and 9 Ω per via), gives 0.7 mV, and the band where VSSREF joins it stood 0.25 mV above the pin in the operating point of attempt 1. The sum, 0.95 mV, stands against the 1.09 mV that the bench prints. A second simulation, an operating point of the run's own deck and netlist at code 255 alone, read the four sources at 0.962, 1.028, 1.072 and 1.093 mV at tt, and the bench printed the farthest, 1.093 mV. The same sum for attempt 2, with a lone via at each turn and the thin line up to the column, gives 1.4 mV against 1.60 mV printed.

The source array's rows in the sign-off read the converter's linearity early, with the extracted source array, the switch fingers and the loop of the static bench, but without the decoders. In the 2-core run of commit cf434ad the worst INL without mismatch was 0.00062 LSB (ff) and the worst DNL 0.00028 LSB (ff), both against 0.1. Over 30 samples at tt the worst INL was 0.166 LSB (sample 19) and the worst DNL 0.065 LSB (sample 26), both against 0.5 (Source and switch arrays).

.. figure:: dac8_linearity.png

   INL and DNL of the array bench's sample 19, the largest INL of its 30 samples in the 2-core run of commit cf434ad. ``benches/plot_linearity.py --report build/signoff/dac8 --run "..."`` draws it from that run's spec/values.csv and the sample's linearity.csv, and once the static bench is in the sign-off it draws that bench's worst sample with ``--bench static --row inl``.

Area and supply currents
------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - from
   * - area
     - 537.3 µm by 408.4 µm, 0.219 mm²
     - dac8.area_um2 of the 2-core run of commit cf434ad
   * - VDDA pin current
     - 26.9 µA at tt
     - the bias branches on VDDA, the static run at tt on the extracted dac8 of commit 3688a6d, its analog current less the full scale and IREF
   * - VDDD current, static
     - 2.28 mA at tt, 2.25 mA at ss, 2.30 mA at ff
     - the static runs on the extracted dac8 of commit 3688a6d, with CLK low, almost all of it the two rail followers
   * - VDDD current while switching
     - not measured
     - the dynamic benches, which are not built yet

The analog current of the specification adds the full-scale current and IREF (31.4 µA) to the VDDA pin current, 2.055 mA at tt on the extracted dac8 of commit 3688a6d.


Schematic
---------

The top level holds seven instances. The 65 tails keep the arrays' port names, so the tail of cell xu17 is the net xu17_tail in the schematic and in the extracted netlist.

.. list-table:: Instances of dac8
   :header-rows: 1

   * - instance
     - cell
     - ties
   * - xsource
     - source_array
     - tails, VBIAS, VCAS, VSS
   * - xswitch
     - switch_array
     - tails, ROW1 to ROW7, COLUMN1 to COLUMN7, ON0, ON1, CLK, IOUTP, IOUTN, VSWH, VSWL
   * - xrows
     - row_decoder
     - A2, A1, A0 from D7, D6, D5
   * - xcolumns
     - column_decoder
     - A2, A1, A0 from D4, D3, D2
   * - xdummy
     - dummy_decoder
     - D0 and D1 to ON0 and ON1
   * - xbias
     - bias_direct
     - VBIAS, VCAS, VSWH, VSWL, VDDA, VDDD, VSS, and VSSREF on VSS
   * - xdecap
     - rail_decap
     - VSWH, VSWL

bias_direct is the bias block without its series nmos mline. In the bias cell that device only keeps IREF and VBIAS apart for LVS, so in dac8 the IREF pin drives the diode directly and the top-level net VBIAS is the port IREF. generators/bias.py writes the variant from the same device table with ``line=False``, and ``layout/bias.py -rd line=0`` draws it, so cells/bias.spice and the bias layout stay as they were signed off.

Layout
------

We stack the arrays as the floorplan has them and put the blocks that serve them on the left.

- The switch array stands 104 um above the source array's origin. The 65 tails cross the gap on straight Metal3 wires at the x of their pins.
- A ptap bar 1.2 um wide runs between the two arrays across the source array's width. Its Metal1 lies on the source array's VSS band along its whole length. It adds to the ptap ring of the switch array and the guard ring in the source array's band.
- The row, column and dummy decoders stand above the switch array with their tops on one line. Each output goes up to Metal4 on its strip above the decoder's Metal2 tracks, down to its own Metal3 track and across to the switch array's pin. The D inputs run up on Metal3 to the tile's top edge.
- bias_direct is mirrored so that its ports face a set of Metal4 columns between it and the arrays. VBIAS and VCAS run under the source array to its spines on Metal3, and the VBIAS column goes on down to the IREF pin.
- rail_decap stands on the left as high as the switch array. Its VSWH, VSWL and VSS spines join the columns on 3 um Metal3 lines near the switch array's top, so that little of the column lies between the decoupling and the rails. The VSWH, VSWL, VDDD and VSS columns are 2.5 um wide.
- Supply lines on Metal3 over the switch array carry VSWH, VSWL, VSS and VDDD from the columns to the switch array's left straps, which run on up to them.
- The bias block has two grounds (Bias block and switch rails, section Circuit). VSSREF returns the IREF diode's sources alone. It runs on a Metal4 column 1 µm wide of its own up to the height of the source array's centre, and on Metal3 into the array's VSS band there, so the diode's sources stand where the array's sources stand.
- The block's VSS returns the rail followers' 2.3 mA. It leaves the port on a Metal3 line that widens to 2.5 µm at the block's edge, joins the VSS column through a via array, and goes down on Metal5 into the VSS pin at the pin's left end. No part of it is shared with VSSREF or with the band next to the array's sources.
- The decoders' VDDD and VSS rails join Metal5 bars. The VDDD bar is fed by the switch array's left VDDD strap, which runs on to the VDDD pin. The VSS bar is fed by the switch array's right VSS strap.

The full-scale current leaves through the source array's VSS band. The VSS port is a Metal5 pin over the whole bottom band, drawn down to the tile's edge, so the current reaches it along the band and not at one point. IOUTP and IOUTN leave on the switch array's 2 um Metal2 output straps, which run up to the tile's top edge.

Fill
----

dac8 is a finished tile, so its [[cell]] entry sets density = true. The script fills the free area of Activ, Metal1 to Metal5, TopMetal1 and TopMetal2 with squares on the filler datatype 22, which the density rules count with the drawn layers. Each layer keeps its squares away from its own drawn shapes, and Activ fill also keeps away from GatPoly, Cont, NWell, pSD and the thick oxide. The fill squares touch no drawn metal, so LVS sees no change.
