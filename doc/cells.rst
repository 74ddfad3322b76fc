Current cells of 2 and 4 units
==============================

cell_2u is the binary cell of 2 I_u and cell_4u the unary cell of 4 I_u of the 8-bit converter. Each is an exact n-fold copy of the LSB slice in unit_cell. It holds n unit sources, n cascode fingers of W_u and n unit-width fingers on each side of the switch pair, all on one tail, with one latch and one driver. Every source, cascode and switch therefore runs at the current density of unit_cell, so the biases and unit rows proved there hold in these cells too (R2 of the design review).

Circuit
-------

- The ports and their order are those of unit_cell (unit_cell datasheet, section Circuit). IOUTP carries n I_u when D is high.
- Source msrc\ *k* sinks I_u through its cascode mcas\ *k* into the common tail, for k from 0 to n − 1. Its drain is the net src\ *k*.
- The switch fingers mswp\ *k* and mswn\ *k* share the gates gp and gn and steer the tail to IOUTP or IOUTN.
- The latch and driver are those of unit_cell with every width scaled by the tool for the slice's n switch pairs, as the next section describes. Their devices and nets keep unit_cell's names.

The generator is generators/current_cell.py, and ``make netlists`` writes build/netlists/cell_2u.spice and cell_4u.spice. The LVS schematics in cells/ are copies of these, and the [[rebuilt]] entries of signoff/dac8.toml compare the two.

Sizes
-----

The sources, cascodes and switches use the unit's sizes from design/dac8.sizes.toml, so the sizes table of the unit_cell datasheet holds for them. The gate voltages VCAS, VSWH and VSWL are the unit's too. The latch and driver of each cell come from tables of their own, [latch_2u] and [driver_2u] in cell_2u and [latch_4u] and [driver_4u] in cell_4u.

Latch and driver
----------------

A driver of unit_cell's size loads one switch finger on each gate. In cell_4u it would load four, and its gate edges would be twice as slow. The tool therefore sizes the latch and driver of each slice for its own switch pairs (similar_cells/drive.py), so that every switch finger of the converter sees the edge that the unit_cell rows prove.

- The driver of a slice of n units is the least whole multiple of unit_cell's driver whose switch gate edges with n switch pairs lie within 10 % of unit_cell's driver with one pair. An edge runs from the driver's input crossing VDDD / 2 to the gate covering 90 % of its swing, rising and falling. The inputs are ideal 50 ps edges.
- The latch is then the least whole multiple of unit_cell's latch whose output edges (q and qb, rising and falling, timed from the falling edge of CLK to 90 % of VDDD) with that driver lie within 10 % of unit_cell's latch with its own driver.
- Each run holds the latch, the driver and n switch pairs on a tail that sinks n I_u, with the outputs at VDDA − 0.5 V, at tt and 3.3 V, with the rails at VSWH and VSWL of [bias]. Both widths of a table scale and the lengths stay, on the kit's 5 nm grid and inside the model's ranges.
- Whole multiples need the tolerance. The model gives a wide device a little less drive per micrometre than n narrow ones. An 8 µm pmos carries 94 % of the current of four 2 µm pmos with its source at VSWH, its gate at 0 V and 0.5 V across it, so four times unit_cell's driver is 6.6 % slow on the rising edge in cell_4u. The next multiple, five, is still 2 % slow, and six would take the pmos past the model's 10 µm.

The sizes file records the rule, its reason and the edges of every slice in [drive]. The excess is the slowest edge of each multiple tried against unit_cell's, so the last multiple tried is the chosen one.

.. list-table:: Latch and driver of each slice, from design/dac8.sizes.toml
   :header-rows: 1

   * - cell
     - multiple of unit_cell's
     - driver nmos / pmos W (µm)
     - latch nmos / pmos W (µm)
     - gate rise / fall (ps)
     - driver excess of each multiple tried (%)
     - latch excess of each multiple tried (%)
   * - unit_cell
     - 1
     - 1.0 / 2.0
     - 0.6 / 1.0
     - 73.2 / 162.1
     -
     -
   * - cell_2u
     - 2
     - 2.0 / 4.0
     - 1.2 / 2.0
     - 75.7 / 157.9
     - 34.0, 3.4
     - 41.9, 1.1
   * - cell_4u
     - 4
     - 4.0 / 8.0
     - 2.4 / 4.0
     - 78.0 / 166.7
     - 101.2, 34.5, 15.6, 6.6
     - 123.9, 41.5, 14.4, 3.4

The lengths stay at unit_cell's, 0.45 µm for the nmos and 0.4 µm for the pmos. The rule gives n times unit_cell's latch and driver in each cell, and in cell_4u the multiple below misses by 15.6 % (driver) and 14.4 % (latch).

tests/test_drive.py checks the rule on a second deck, built from the generated netlists in cells/ rather than the tool's own. It runs the three cells at tt on ideal lines and times the gate edge from the falling edge of CLK, through latch and driver. cell_2u's slowest edge came 0.2 % faster than unit_cell's and cell_4u's 4.0 % slower. Regenerated with unit_cell's latch and driver, as the cells were before, cell_2u came 11.7 % slower and cell_4u 33 % slower, and the test holds both past the tolerance.

The larger drivers move more charge on the rails, and the tool sizes the rails from each slice's own latch and driver (Sizing method, section Switch rails). The decoupling of each rail grew from 53.87 pF to 61.37 pF, and the followers' bias from 1.08 mA to 1.23 mA.

Layout
------

``make layout`` draws all three cells with layout/unit_cell.py, with ``-rd n=2 -rd top=cell_2u`` and ``-rd n=4 -rd top=cell_4u`` for the new ones. The script builds each cell from two pieces that the array will reuse.

- source_piece holds one unit source with its cascode finger above it, the gate contacts to the VBIAS and VCAS lines, and the tail via. The array's source_tile will hold four of them. The pitch is the widest device of the slice plus 1 µm, 3.35 µm with the present sizes.
- switch_slice_1u, switch_slice_2u and switch_slice_4u hold n switch pairs (cell switch_pair) at the same pitch, with the latch and driver (cell latch_driver) above them and the gp and gn lines down to the switch gates. The switch array adds the local gate above each unary slice (switch array note, section Layout).
- The cell's top adds the guard ring around the sources, the VBIAS and VCAS lines, the tails up to the switch pairs, the rails, one ThickGateOx region and the port labels. The array will draw its own.

The n source drains are alike, so the extraction would name them in any order. We label them in the top cell with the schematic's names (src0 and src1 in cell_2u, src0 to src3 in cell_4u, src in unit_cell), so that LVS and the benches use those.

.. list-table:: Layouts with the present sizes, in the record run of commit b8ae39d
   :header-rows: 1

   * - cell
     - devices
     - size (µm)
     - area (µm²)
     - wiring (fF)
   * - unit_cell
     - 20
     - 15.63 × 25.285
     - 395.2
     - 23.7
   * - cell_2u
     - 24
     - 15.63 × 28.285
     - 442.1
     - 31.8
   * - cell_4u
     - 32
     - 16.68 × 34.285
     - 571.9
     - 49.2

The latch and driver set the width of unit_cell and cell_2u, and the four source pieces in their ring set that of cell_4u. The wider latch and driver of the larger cells stand taller, 3 µm in cell_2u and 9 µm in cell_4u. DRC, LVS and extraction pass for all three. They also pass with the halved unit length of the half_unit_length fault (L_u = 2.72 µm), which we checked with the same script and generator on a patched copy of the sizes file.

Rows of the 4-unit cell
-----------------------

benches/cell4.sp holds unit_cell and cell_4u side by side. The gate line comes from a diode of 64 unit devices (mm_ok = 0) fed with 64 I_u, as in the unit bench. VCAS, VSWH and VSWL come from an instance of the bias block, fed with 4 I_u at IREF from a bench source, with rail_decap on the rails, so each corner runs at the levels that the block gives there. D is high, CLK is low, and each cell's on output sits at VDDA − 0.5 V on its own source.

- z_lsb_mohm is four times the small-signal impedance of cell_4u's on output at 1 Hz, because the four units share the output.
- current_error_pct compares the current of cell_4u per unit with that of unit_cell, and i_u_error_pct compares it with I_u of the sizes file.
- source_drain_error_mv is the worst of the four source drains src0 to src3 against src of unit_cell, and tail_error_mv compares the two tails.
- saturation_margin_v is the least V_DS less the model's V_DSsat over the four unit sources, the four cascodes and the four on switches of cell_4u. benches/saturation_post.py picks the devices from the extracted netlist by their nets (gate on VBIAS, gate on VCAS, a diffusion on IOUTP) and reads vds and vdss of each from the run. It fails unless it finds four of each.

.. list-table:: cell_4u rows
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - cell4_z_lsb, impedance per LSB (MΩ, R8)
     - ≥ 16
     - 16,119
     - 15,308
     - 14,062
   * - cell4_unit_current, current per unit against I_u (%)
     - ≤ 1
     - 0.096
     - 0.110
     - 0.086
   * - cell4_saturation, least saturation margin (V)
     - ≥ 0.1
     - 0.551
     - 0.283
     - 0.622
   * - cell4_current, current per unit against unit_cell (%)
     - ≤ 0.5
     - 3.5e-13
     - 1.4e-12
     - 1.4e-12
   * - cell4_source_drain, worst source drain against unit_cell (mV)
     - ≤ 20
     - 6.0e-11
     - 7.8e-10
     - 1.9e-11
   * - cell4_tail, tail against unit_cell (mV)
     - ≤ 20
     - 2.3e-9
     - 2.5e-8
     - 7.5e-10

These values come from the record run of commit b8ae39d (``.ci/run`` on a clean clone, on two cores), on the extracted cells. The corners are plain, without mismatch, so the two cells differ only by their wiring, and they agree to the solver's precision. The saturation margins of cell_4u equal those of unit_cell to the microvolt, and the least of them is the cascode's at ss (the unit_cell datasheet gives all three).

The rows catch the failure of R2. We cut a copy of the cell_4u schematic to one switch pair of unit width for all four units and ran the bench with ``signoff sim --schematic``, on commit 8d7f1d2 with bench sources for VCAS, VSWH and VSWL. The tail then sat 126 mV, 150 mV and 100 mV away from unit_cell's at tt, ss and ff, and the source drains 2.7 mV to 4.1 mV away. The current per unit moved by less than 0.005 %, so the tail row is the one that catches it.

The rows cell4_unit_current and cell4_saturation catch a stack that has left saturation, which the impedance row does not. The fault cascode_gate_low (tests/faults/cascode_gate_low.patch) moves the cells' cascode gate from VCAS to 1.3 V. In ``signoff sim`` of the cell4 bench on a patched copy of commit 29e5cf0, cell_4u then read 5.93 % under I_u and a margin of −0.093 V at ss, while its impedance per LSB still read 405 MΩ, far above the 16 MΩ bound. tests/test_cascode_gate_fault.py repeats this on the schematic, and the [[fault]] entries of signoff/dac8.toml on the extracted cells.

Switching
---------

The switching bench (benches/switching.sp) runs cell_2u and cell_4u beside unit_cell at 200 MHz, each with its own D source and outputs and the common CLK, on one bias block and one rail_decap. The D sources share one pattern, so the three cells switch together. The bench prints each figure of unit_cell's switching rows (unit_cell datasheet, section Sign-off) for each cell, with the prefix cell2\_ or cell4\_ for the larger ones, and the rows cell2_switch_* and cell4_switch_* of signoff/dac8.toml judge them.

The three cells share a deck because the bias block (347 extracted devices) and rail_decap (640) set its run time, not the cells. Run at the same time on this machine, the deck of unit_cell alone took 261 s of ngspice at tt and the deck of all three 315 s, 21 % more, where a deck for each cell would have tripled the time.

.. list-table:: Switching rows of the larger cells in the record run of commit b8ae39d
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - cell2_switch_steering, current on the wrong output (%)
     - ≤ 1
     - 1.1e-3
     - 2.3e-3
     - 9.0e-4
   * - cell2_switch_hold, current on the wrong output while CLK is high (%)
     - ≤ 1
     - 8.3e-4
     - 9.9e-4
     - 6.9e-4
   * - cell2_switch_gate_high against the quiet VSWH (mV)
     - ≤ 50
     - 1.06
     - 1.32
     - 1.00
   * - cell2_switch_gate_low against the quiet VSWL (mV)
     - ≤ 50
     - 1.11
     - 1.66
     - 0.88
   * - cell4_switch_steering, current on the wrong output (%)
     - ≤ 1
     - 1.3e-3
     - 2.4e-3
     - 1.1e-3
   * - cell4_switch_hold, current on the wrong output while CLK is high (%)
     - ≤ 1
     - 1.0e-3
     - 1.2e-3
     - 8.5e-4
   * - cell4_switch_gate_high against the quiet VSWH (mV)
     - ≤ 50
     - 1.06
     - 1.32
     - 1.00
   * - cell4_switch_gate_low against the quiet VSWL (mV)
     - ≤ 50
     - 1.11
     - 1.65
     - 0.88

These values come from the record run of commit b8ae39d on the extracted cells. The steering and hold figures are shares of each cell's own current. The first run of this deck, ``signoff sim signoff/dac8.toml switching`` at each corner in the work tree of commit 39e19ad with the sizes and cells of this section, gave the same values to the digits shown.

The three cells load the shared rails together, so unit_cell's own rows read higher in this deck than alone. At tt in the record run its gate high level sat 1.06 mV from the quiet VSWH and its steering figure was 6.5e-4 %. In unit_cell's deck alone on the same cells, in the work tree of commit 39e19ad, they were 0.18 mV and 1.2e-4 %.
