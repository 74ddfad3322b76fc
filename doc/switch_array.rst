Switch array
============

switch_array holds the 65 switch slices of the 8-bit converter, one for each current cell. It sits between the decoders and the source array, and each slice steers the tail of its cell, which the source array brings up to the switch array's bottom edge. A unary slice holds the cell's local gate, its latch, its driver and four switch pairs. The slices of 1 and 2 units hold a latch, a driver and one or two pairs, and take their data from the dummy decoder.

Circuit
-------

- Unary slice xu\ *k* is the slice of cell k. Its local gate computes ON = ROW_NEXT or (ROW and COLUMN), as in the decoder note (section Local gate), and ON is the D input of its latch.
- The latch, the driver and the switch pairs are those of cell_4u, device for device. The tail is the port xu\ *k*\ _tail, and the sources and cascodes stay in the source array.
- xb0 and xb1 are the slices of 1 and 2 units. Their D inputs are ON0 and ON1, which come from the dummy decoder at the top level.
- All slices share CLK, VSWH, VSWL, VDDD and VSS. Every IOUTP drain joins the port IOUTP, and every IOUTN drain the port IOUTN.

Cell k sits at logical row i and column j, with (i, j) = divmod(k − 1, 8), and its local gate takes these lines.

.. list-table:: Local-gate inputs of cell k
   :header-rows: 1

   * - input
     - line
     - tied where the line does not exist
   * - ROW
     - ROW\ *i*
     - VDDD in row 0
   * - ROW_NEXT
     - ROW\ *i+1*
     - VSS in row 7
   * - COLUMN
     - COLUMN\ *j+1*
     - VSS in column 7

Each slice's latch and driver take the sizes of their own tables in design/dac8.sizes.toml, [latch] and [driver] for xb0, [latch_2u] and [driver_2u] for xb1, and [latch_4u] and [driver_4u] for the unary slices. The switch fingers are the unit's, W_sw by L_sw.

generators/switch_array.py writes switch_array.spice with the subcircuits binary_slice_1u, binary_slice_2u, unary_slice and local_gate. The switch pairs, latch and driver come from one function of generators/current_cell.py, which builds unit_cell, cell_2u and cell_4u too. After we moved that part into the shared function, ``make netlists`` rebuilt those three schematics byte for byte equal to the committed ones. ``make netlists`` writes build/netlists/switch_array.spice, and a [[rebuilt]] entry of signoff/dac8.toml compares it with the committed cells/switch_array.spice.

.. list-table:: Ports, in the schematic's order
   :header-rows: 1

   * - port
     - direction
     - description
   * - xb0_tail, xb1_tail, xu1_tail to xu63_tail
     - inout
     - tails of the 65 cells, from the source array
   * - ROW1 to ROW7
     - in
     - row lines of row_decoder
   * - COLUMN1 to COLUMN7
     - in
     - column lines of column_decoder
   * - ON0, ON1
     - in
     - D of xb0 and xb1, from dummy_decoder
   * - CLK
     - in
     - update clock, latches transparent while low
   * - IOUTP, IOUTN
     - out
     - current outputs, 2 mA at most each
   * - VSWH, VSWL
     - in
     - high and low levels of the switch gates
   * - VDDD, VSS
     - supply
     - digital supply, ground and substrate

Layout
------

``make layout`` draws the array with layout/switch_array.py in about 5 s. The script reuses the pieces of the current cells and the decoder layout, so every slice is drawn as in the signed-off cells.

Floorplan
~~~~~~~~~

- The slices form an 8 × 8 grid at the physical tiles of the source array, from layout/floorplan.py. Column c spans c · COLUMN_PITCH to (c + 1) · COLUMN_PITCH, 18 µm wide, and x = 0 of the layout is the left edge of column 0, as in the source array.
- Physical row 0 is the bottom row, next to the source array's top edge. The source array puts its physical row 0 farthest from us, so every tail crosses seven rows in the two arrays together.
- Each physical row holds one logical row and each physical column one logical column. The binary tile, physical row 7 and column 7, holds xb1 in the place of a unary slice and xb0 upside down above it.
- Every tail has a Metal3 pin on the bottom edge at the x that floorplan.tail_x gives, so the top level joins it to the source array's pin of the same name with one straight Metal3 wire.

Slice
~~~~~

From the bottom, a unary slice holds its four switch pairs, the latch and driver, and the local gate.

- The switch pairs sit at the pitch and x of the source pieces below them, 2.4 µm from the column's left edge. Their tail fill and Metal2 bar carry the tail to a via stack at the tail's pin x, and the tail runs down from there on Metal4.
- The latch and driver stand above the pairs as in cell_4u. D comes up from the latch to Metal3 on the level of track T4, since tracks T1 to T3 cross D's column, and runs along to the link up to the local gate.
- The local gate stands upside down on the latch's VDDD rail and shares its NWell, whose ntaps tie both. It is drawn without ntaps of its own, because two rows of ntaps side by side merged their nBuLay into necks under the 0.62 µm of nmosi.d. Its three inputs and ON rise to Metal3 on its input track, and COLUMN and ON go on to Metal4.

The row pitch is 31.08 µm with the present sizes. The latch and driver of the unary slice set it, since their devices stand upright and grow in height with the widths of [latch_4u] and [driver_4u].

Wiring
~~~~~~

.. list-table:: Metals
   :header-rows: 1

   * - metal
     - direction
     - nets
   * - Metal1
     - horizontal
     - VSS and VDDD rails of each row, IOUTP and IOUTN strips of each row's pairs, the guard ring
   * - Metal2
     - vertical
     - VDDD, VSS, IOUTP and IOUTN straps at the sides, 2 µm wide
   * - Metal3
     - horizontal
     - VSWH and VSWL rails, CLK, D of each slice and two row lines in each row, and the tail pins under the bottom row
   * - Metal4
     - vertical
     - tails, column lines with their VSS shields, the ROW1 to ROW7 bus, CLK, VSWH and VSWL straps, ON links

- The row lines of row i reach each local gate on Metal3. Line A carries ROW and line B ROW_NEXT, and the bus beside column 0 joins line B of physical row order[k − 1] and line A of physical row order[k] as ROW\ *k*. Line A of logical row 0 is tied to VDDD and line B of logical row 7 to VSS at the left straps.
- Each column line runs down its column on Metal4 to the local gates' COLUMN stacks. Column 7's line ties its gates to VSS.
- A VSS shield on Metal4 runs between each column line and the tail tracks. Without it, the top row's tail had 4.1 fF to the column line 2 µm away, enough to lift the tail when the line rose (section Transient check).
- VSWH and VSWL run across each row on Metal3 and join Metal4 straps at both sides. rail_decap is placed by the top level.
- Each row's IOUTP and IOUTN strips are widened to 0.56 µm and 0.41 µm, over the 0.25 mA of a row at the kit's 1 mA/µm for Metal1, and join the 2 µm Metal2 straps at the right side.
- The binary row's unary slices join the left straps only. xb1's VDDD and switch rails lie lower than those of the unary slices when [latch_2u] is smaller than [latch_4u], so the binary slices' rails, CLK and outputs run to the right straps on their own.
- A ptap guard ring surrounds the array, and the VSS straps tie it at the top and bottom. Its bottom side lies between the switch array and the source array.

.. list-table:: Pins on the edges
   :header-rows: 1

   * - edge
     - pins
   * - bottom
     - the 65 tails on Metal3, IOUTP and IOUTN on Metal2 at the right
   * - top
     - COLUMN1 to COLUMN7 above their columns, ROW1 to ROW7 and CLK beside column 0, ON0 and ON1 above column 7, VSWH and VSWL on Metal4 and VDDD and VSS on Metal2 at the left

Results
-------

We checked the array with a configuration of its own, ``signoff run --only drawn``, which holds switch_array, unit_cell, cell_2u, cell_4u and local_gate, since we changed the scripts of the last four.

.. list-table:: Sign-off of the layout with the present sizes
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation
   * - LVS
     - 2054 devices and 88 ports match
   * - extraction
     - 4.43 pF of wiring
   * - size
     - 168.26 × 251.32 µm, 42,287 µm²

unit_cell, cell_2u, cell_4u and local_gate pass DRC, LVS and extraction in the same run. The record run of commit b8ae39d (``.ci/run`` on a clean clone, on two cores), whose signoff/dac8.toml holds switch_array, gave the same DRC, LVS and extraction results and the same size. With the present sizes, the changed scripts draw the nine cells of signoff/dac8.toml other than the two arrays shape for shape as the committed scripts do, by an XOR of every layer in KLayout.

.. list-table:: Extracted wiring of the lines
   :header-rows: 1

   * - net
     - wiring (fF)
   * - ROW1 to ROW7
     - 57 to 83
   * - COLUMN1 to COLUMN7
     - 39
   * - CLK
     - 484
   * - VSWH, VSWL
     - 362, 264
   * - IOUTP, IOUTN
     - 348, 292
   * - tails
     - 5.4 (bottom row) to 30 (top row)

A tail's largest coupling to a switching line (the row and column lines, CLK, ON0, ON1 and the D nets) is 1.1 fF for a unary slice and 1.8 fF for xb0.

.. list-table:: Check times of switch_array alone, from report.json
   :header-rows: 1

   * - check
     - first run (s)
     - second run (s)
   * - DRC
     - 35.5
     - 30.3
   * - LVS
     - 19.4
     - 14.8
   * - extraction
     - 19.3
     - 14.8

Both runs were ``signoff run --only drawn`` on 8 cores with switch_array as the only cell, one after the other, with other jobs on the machine.

Transient check
---------------

We ran one transient of the extracted array at tt in a scratch deck of our own, with KLU and Gear integration. The rails VDDD, VSWH and VSWL came from ideal sources at the levels of [bias_corner.tt], both outputs sat at VDDD − 0.5 V, and each tail sank n I_u through an ideal current source. The tails settled at 1.817 V. CLK ran at 200 MHz, and ideal sources set the row lines, column lines, ON0 and ON1 to the codes 0, 255, 4, 68, 127, 128, 3, 1, 2, 170, 85 and 252, each 0.5 ns after a rising edge.

- At every code, each of the 65 slices had its gates on the side that the code asks for, 2.35 ns after the falling edge and again just before the next one.
- The output currents lay within 0.016 I_u of code · I_u and (255 − code) · I_u at the first sample, and within 0.012 I_u at the second, after the lines had moved to the next code with CLK high.
- While the lines moved, no tail left its quiet level by more than 89 mV, at xb0. The unary tails stayed closer.

Earlier runs of the deck used the unit's drive tables for every slice. On a layout with the column line 0.6 µm from the top row's tail track and no shield, with trapezoidal integration, that tail rose to 3.0 V when the column lines rose, and both outputs together lost 24 I_u for about 2 ns. With the column line 2 µm away and still no shield, with Gear integration, the tail rose by 0.45 V. Under trapezoidal integration the currents of the ideal output sources also rang by a few I_u while every node voltage held still, which Gear integration removes.

Open points
-----------

- Adjacent tail tracks, 1.255 µm apart as the floorplan sets them, couple by up to 10.8 fF over the array's height (xb0 and xb1), and 9.3 fF for the unary tails of the top two rows. A tail that moves when its slice switches therefore kicks its neighbours.
- The array's height follows the drive tables, since the latch and driver devices stand upright. With [latch_4u] and [driver_4u] at four times the unit's widths, the row pitch is 31.08 µm, against 22.08 µm that the same script gives with the unit's tables.
- The decoder bench now puts the extracted wiring of each line on it, from the record run of commit b8ae39d (Thermometer decoders and local gate, section Bench).
- The transient used ideal tail sinks and line drivers. The converter's own benches, with the source array and the decoders, are still to come, and the record run lists switch_array among the cells that no bench measured.
