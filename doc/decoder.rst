Thermometer decoders and local gate
===================================

The six MSBs D[7:2] of the 8-bit converter select its 63 unary cells through a row-column thermometer decoder. We split them into a row value R from D[7:5] and a column value C from D[4:2], so the 6-bit code is 8R + C. row_decoder turns R into seven row lines, column_decoder turns C into seven column lines, and a local gate in each unary cell combines a cell's lines into the D input of its latch. The two LSBs D[1:0] pass a dummy decoder of the same gate depth on their way to the latches of the binary cells.

All four cells are static CMOS on sg13_hv_nmos and sg13_hv_pmos between VDDD and VSS. They come from generators/decoder.py, which ``make netlists`` runs to write build/netlists/row_decoder.spice, column_decoder.spice, local_gate.spice and dummy_decoder.spice. The LVS schematics in cells/ are copies of these, and [[rebuilt]] entries in signoff/dac8.toml compare the two.

Decoding
--------

Each decoder takes a 3-bit value on A2 (the MSB), A1 and A0, and drives line k high when the value is at least k, for k from 1 to 7. row_decoder takes D7, D6 and D5 and column_decoder takes D4, D3 and D2.

Every line is a gate of the three bits, which gives the line's complement, followed by an inverter that drives the line. All 14 lines are therefore two gates deep.

.. list-table:: Lines of either decoder
   :header-rows: 1

   * - line
     - high when
     - first gate
   * - 1
     - A2 or A1 or A0
     - NOR3
   * - 2
     - A2 or A1
     - NOR2
   * - 3
     - A2 or (A1 and A0)
     - AOI21
   * - 4
     - A2
     - inverter
   * - 5
     - A2 and (A1 or A0)
     - OAI21
   * - 6
     - A2 and A1
     - NAND2
   * - 7
     - A2 and A1 and A0
     - NAND3

The tool counts 14 control lines for this split ([segmentation] lines_row_column in design/dac8.sizes.toml). tests/test_decoder_lines.py counts the output ports of the generated row_decoder and column_decoder and finds the same 14. It also holds the 3-D count of the sizes file (9) to segmentation.control_lines.

Local gate
----------

The local gate computes ON = ROW_NEXT or (ROW and COLUMN) with an AOI21 and an inverter. ON drives the D input of the cell's latch.

The cell in row i and column j has the index 8i + j, and the array wires its gate as follows.

- ROW is row[i], the row line that is high when R ≥ i. row[0] is tied high at the array.
- ROW_NEXT is row[i + 1]. row[8] is tied low at the array.
- COLUMN is column[j], which is high when C > j. That is column line j + 1, and column[7] is tied low.

ON is then high when R > i, or when R = i and C > j, which is when the code exceeds 8i + j. Code c turns on exactly c cells. The 64th tile, in row 7 and column 7, would have the index 63 and never turn on, so it holds the LSB cells instead and has no local gate.

Row line k feeds ROW_NEXT of the 8 cells in row k − 1 and ROW of the cells in row k, 16 gate inputs (15 on line 7). Column line k feeds COLUMN of the 8 cells in column k − 1.

Dummy path
----------

D0 and D1 each pass four gates, as many as a decoder line and a local gate. The first is a NAND2 with its other input tied to VDDD, as in line 6. An inverter takes the place of the line buffer. The third and fourth are the local gate's AOI21, with ROW_NEXT tied low and ROW tied high, and its inverter. ON0 and ON1 drive the latches of unit_cell (1 I_u) and cell_2u (2 I_u).

The dummy's second inverter drives one gate input where a line buffer drives a whole line, so the LSB data settles about half a nanosecond sooner than the MSB data (see the rows below). This costs nothing, because the latches hold while CLK is high and open at its falling edge. What matters is that both paths settle before that edge.

Ports
-----

.. list-table:: row_decoder and column_decoder
   :header-rows: 1

   * - port
     - direction
     - description
   * - A2, A1, A0
     - in
     - 3-bit value, A2 the MSB. D7, D6, D5 for rows and D4, D3, D2 for columns
   * - ROW1 to ROW7, or COLUMN1 to COLUMN7
     - out
     - thermometer lines, line k high when the value is at least k
   * - VDDD, VSS
     - supply
     - digital supply, ground and substrate

.. list-table:: local_gate
   :header-rows: 1

   * - port
     - direction
     - description
   * - ROW
     - in
     - row[i]
   * - ROW_NEXT
     - in
     - row[i + 1]
   * - COLUMN
     - in
     - column[j]
   * - ON
     - out
     - D of the cell's latch, high when the code exceeds 8i + j
   * - VDDD, VSS
     - supply
     - digital supply, ground and substrate

.. list-table:: dummy_decoder
   :header-rows: 1

   * - port
     - direction
     - description
   * - D0, D1
     - in
     - the two LSBs
   * - ON0, ON1
     - out
     - D of the latches of unit_cell and cell_2u
   * - VDDD, VSS
     - supply
     - digital supply, ground and substrate

Sizes
-----

Every length is the kit minimum, 0.45 µm for sg13_hv_nmos and 0.4 µm for sg13_hv_pmos. Each stage is sized from a reference inverter, and a gate widens each stack of k devices k times, so that its weakest pull-up and pull-down match that inverter. In a DC run at ss, a 1 µm device carried 0.37 mA (nmos) and 0.16 mA (pmos) with 3.0 V on gate and drain, so the pmos of a reference inverter is twice as wide as its nmos.

.. list-table:: Reference inverters (widths in µm)
   :header-rows: 1

   * - stage
     - nmos
     - pmos
     - load
   * - first gate of a decoder line
     - 0.6
     - 1.2
     - the line buffer
   * - row line buffer
     - 2
     - 4
     - 16 local-gate inputs and the row wire
   * - column line buffer
     - 1.5
     - 3
     - 9 local-gate inputs and the column wire
   * - local gate, AOI21 and inverter
     - 0.5
     - 1
     - the latch's D input
   * - dummy decoder, second stage
     - 0.6
     - 1.2
     - one local-gate input

The first gates therefore range from the NOR3, with three pmos of 3.6 µm in series and nmos of 0.6 µm, to the NAND3, with three nmos of 1.8 µm in series and pmos of 1.2 µm. In the local gate, the AOI21 has pmos of 2 µm and nmos of 0.5 µm on ROW_NEXT and 1 µm on ROW and COLUMN. The column buffer is sized for 9 gate inputs, one more than the array puts on a column line. A local-gate input presents 2.5 µm (ROW_NEXT) or 3 µm (ROW, COLUMN) of gate width to its line. The first gates load each of A2, A1 and A0 with up to about 20 µm of gate width.

Layout
------

``make layout`` draws each cell with layout/decoder.py, which reads the cell's LVS schematic in cells/. It places the schematic's columns left to right in one row each of nmos and pmos devices (nmosHV and pmosHV, one finger each), with a shared gate poly across a channel between the rows.

- Each device is turned so that it shares a signal strip with its neighbour where it can, and shared strips are joined by Metal1.
- An output that meets both rows at one strip, such as a line buffer's, crosses the channel on one Metal1 strip.
- Every other net runs on a Metal2 track in the channel, with Metal1 drops from its strips and gate contacts. The tracks are packed from the nmos row up by the left-edge rule, and a net whose pmos drop would meet another net's nmos drop lies above it.
- A gate tied to a rail (in dummy_decoder) takes a contact at the edge of the channel and a Metal1 strip over its own device to the rail.
- The VSS rail with ptaps runs below the nmos row and the VDDD rail with ntaps above the pmos row, as in the latch of unit_cell. One ThickGateOx region covers the cell.

Every port is a Metal1 label over a pin shape in the top cell. Inputs sit on a gate contact in the channel, outputs on their drop or crossing strip, and VDDD and VSS at the left end of their rails.

.. list-table:: Layouts in the record run of commit b8ae39d
   :header-rows: 1

   * - cell
     - devices
     - tracks
     - size (µm)
     - area (µm²)
     - wiring (fF)
   * - row_decoder
     - 48
     - 5
     - 40.46 × 14.98
     - 606.1
     - 55.1
   * - column_decoder
     - 48
     - 5
     - 40.46 × 14.38
     - 581.8
     - 53.3
   * - local_gate
     - 8
     - 3
     - 7.86 × 10.94
     - 86.0
     - 5.4
   * - dummy_decoder
     - 28
     - 3
     - 24.16 × 11.14
     - 269.1
     - 17.3

DRC, LVS and extraction pass for all four. The two decoders take 1188 µm², against the 1000 µm² that the sizes file estimates from the target's decoder_3to7_area_um2 of 500 µm². The 63 local gates take 5417 µm² of the switch array.

Bench
-----

benches/decoder.sp holds the extracted row_decoder and column_decoder, the 63 local gates of the array wired as above, and dummy_decoder.

- CLK would rise every 5 ns. Bench sources change the code 0.5 ns after each rising edge, the latest that the plan allows, with 100 ps ramps. The six MSBs make 28 changes, described below, and D1 and D0 count along.
- Each ON drives a copy of the D input of the latch of a cell of 4 units, the gates of mdp1 and mdn1 at the sizes of [latch_4u], and ON0 and ON1 those of [latch] and [latch_2u], since each slice's latch is sized for its own switch pairs. signoff notes these kit devices as devices that are in no layout, because they are bench fixtures.
- Each line carries its wiring in the switch array, the capacitance of the line in the extracted switch_array of the record run of commit b8ae39d to ground and to other nets, summed and rounded up to whole femtofarads. The row lines carry 57 fF to 84 fF and the column lines 40 fF.
- The transient runs with a step of at most 20 ps and is read on a 10 ps grid. It uses the KLU solver. At ff and −40 °C, Sparse 1.3 took about sixty times longer to factor the same matrices, and a run took about 18 minutes instead of 4.

The bench used to count the six MSBs from 0 up to 63 and wrap to 0. Its three runs took about 15 minutes of the 2-core CI budget, so we shortened the sequence as the plan asks, keeping every kind of change that sets a figure of the full count.

- The MSBs step from 0 up to 8. Each column line k rises alone once, at the step from k − 1 to k, through its own first gate.
- They then jump across a row and step into the next, from 8 to 15 and 16, from 16 to 23 and 24, and so on up to 56. Row line k rises at the step from 8k − 1 to 8k while all seven column lines fall. Cell 8k − 1 turns on through ROW_NEXT alone, and the other cells of row k − 1 stay on only if ROW_NEXT rises before COLUMN falls.
- They step from 56 up to 63 and wrap to 0 at 140.5 ns, which turns all 63 outputs off at once. Cell 0 turns off only once both ROW1 and COLUMN1 have fallen.

Every ON rises once and falls at the wrap, and every row and column line, ON0 and ON1 rise and fall. tests/test_decoder_bench.py reads the bench's sources and local-gate wiring, evaluates the decoders' lines for each code, and checks these edges and the kept steps. The 42 single steps of the full count that we leave out, within rows 1 to 6, each turned on one cell through one column line, as the steps of row 0 do. The jumps in their place turn on seven cells at once.

The bench prints these figures.

- wrong_outputs counts the outputs on the wrong side of half the supply 2 ns after each change, over 28 changes of 63 outputs. A sample that the time grid misses counts as 63 wrong outputs. sample_margin_v beside it is the smallest distance of a sampled output from half the supply, on the right side.
- settle_ns is the longest time after a change for which any ON stays more than 10 % of the supply away from the level that the code asks for. worst_index names its cell.
- dummy_settle_ns is the same for ON0 and ON1 against D0 and D1.
- line_settle_ns is the same for the 14 decoder lines, for information.

The steps from 56 to 63 are needed. With a jump from 56 to 63 in their place (22 changes), cell 0 settled at the wrap in 0.84 ns at tt, one grid step sooner than after the full count, while ss and ff read the same. A jump from 56 to 62 followed by the step to 63 also read 0.84 ns.

We kept the largest step of 20 ps and the 10 ps grid. We ran copies of the bench at tt with other largest steps, two at a time. A step of 10 ps reads the same figures as 20 ps, and 25 ps saves little. From 30 ps the dummy's settling moves by one or two grid steps. The 10 ps grid is the resolution of every settling figure, so it stays as well.

.. list-table:: Largest step at tt, 28 changes
   :header-rows: 1

   * - largest step (ps)
     - run (s)
     - settle_ns
     - line_settle_ns
     - dummy_settle_ns
   * - 10
     - 296
     - 0.85
     - 0.81
     - 0.42
   * - 20
     - 149
     - 0.85
     - 0.81
     - 0.42
   * - 25
     - 129
     - 0.85
     - 0.81
     - 0.42
   * - 30
     - 68
     - 0.85
     - 0.81
     - 0.43
   * - 50
     - 66
     - 0.85
     - 0.82
     - 0.44

Rows
----

.. list-table:: Decoder rows
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - decoder_wrong_outputs, wrong outputs over 28 changes
     - 0
     - 0
     - 0
     - 0
   * - sample margin beside it (V)
     -
     - 1.65
     - 1.50
     - 1.80
   * - decoder_settling, worst local-gate output (ns)
     - ≤ 2.0
     - 0.85
     - 1.16
     - 0.65
   * - dummy_decoder_settling, worst dummy output (ns)
     - ≤ 2.0
     - 0.42
     - 0.56
     - 0.33
   * - worst decoder line (ns), no bound
     -
     - 0.81
     - 1.14
     - 0.58

These values come from ``signoff sim signoff/dac8.toml decoder`` at the three corners, on the extracted cells, in the work tree of commit 906cd5f with the bench of this note. Our reference is the same command on the full count in the same work tree, run just before the change. The two read the same settling to the 10 ps grid at every corner.

.. list-table:: Full count against the 28 changes
   :header-rows: 1

   * - figure
     - bench
     - tt
     - ss
     - ff
   * - settle_ns
     - full count
     - 0.85
     - 1.16
     - 0.65
   * -
     - 28 changes
     - 0.85
     - 1.16
     - 0.65
   * - worst_index
     - full count
     - 0
     - 39
     - 0
   * -
     - 28 changes
     - 0
     - 23
     - 0
   * - line_settle_ns
     - full count
     - 0.81
     - 1.14
     - 0.58
   * -
     - 28 changes
     - 0.81
     - 1.14
     - 0.58
   * - dummy_settle_ns
     - full count
     - 0.42
     - 0.56
     - 0.33
   * -
     - 28 changes
     - 0.42
     - 0.56
     - 0.33
   * - ngspice run (s)
     - full count
     - 341
     - 347
     - 323
   * -
     - 28 changes
     - 155
     - 157
     - 122

The run times are those of the run folders, with two runs at a time on a machine that other jobs shared. The three runs take 434 s instead of 1011 s. Both benches read 0 wrong outputs and the same sample margins. Cells 23 and 39 tie at ss (see below), so the rounding of the time decides which of them worst_index names.

In the record run of commit b8ae39d the bench still had the unit slice's latch on every output and 50 fF on every line, and read 0.72, 0.97 and 0.55 ns for decoder_settling at tt, ss and ff. The larger latches and the drawn wiring thus add about 0.2 ns at ss.

The sample margin is half the supply at every corner, so every sampled output sits at its rail. We ran copies of the full-count bench at tt and ss that also printed the change at which each output settled last.

- At tt, cell 0 is slowest at the wrap from 63 to 0, in 0.85 ns, where its ON falls only once both ROW1 and COLUMN1 have fallen and its AOI21 has pulled up through two pmos in series.
- At ss, cells 23 and 39 tie at 1.16 ns, at the steps from 23 to 24 and from 39 to 40 where ROW3 and ROW5 rise. The row lines set line_settle_ns at their own rising steps, and the column lines settled within 0.92 ns.

The worst settling leaves more than 0.8 ns of the 2 ns at ss.

Open points
-----------

- The bench drives D from ideal sources, and the input registers or pads that will drive A2 to A0 are not in it.
- The switch array places each local gate upside down on its slice's latch, without ntaps of its own, and takes its inputs up to Metal3 on the channel's input track (switch array note, section Layout).
