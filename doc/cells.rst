Current cells of 2 and 4 units
==============================

cell_2u is the binary cell of 2 I_u and cell_4u the unary cell of 4 I_u of the 8-bit converter. Each is an exact n-fold copy of the LSB slice in unit_cell. It holds n unit sources, n cascode fingers of W_u and n unit-width fingers on each side of the switch pair, all on one tail, with one latch and one driver. Every source, cascode and switch therefore runs at the current density of unit_cell, so the biases and unit rows proved there hold in these cells too (R2 of the design review).

Circuit
-------

- The ports and their order are those of unit_cell (see unit_cell.rst). IOUTP carries n I_u when D is high.
- Source msrc\ *k* sinks I_u through its cascode mcas\ *k* into the common tail, for k from 0 to n − 1. Its drain is the net src\ *k*.
- The switch fingers mswp\ *k* and mswn\ *k* share the gates gp and gn and steer the tail to IOUTP or IOUTN.
- The latch and driver are those of unit_cell and are not resized. In cell_4u the driver loads four switch fingers on each gate, and we have not yet simulated its switching.

The generator is generators/current_cell.py, and ``make netlists`` writes build/netlists/cell_2u.spice and cell_4u.spice. The LVS schematics in cells/ are copies of these, and the [[rebuilt]] entries of signoff/dac8.toml compare the two.

Sizes
-----

The cells use the unit's sizes from design/dac8.sizes.toml and no others, so the table in unit_cell.rst holds for every device. The gate voltages VCAS, VSWH and VSWL are the unit's too.

Layout
------

``make layout`` draws all three cells with layout/unit_cell.py, with ``-rd n=2 -rd top=cell_2u`` and ``-rd n=4 -rd top=cell_4u`` for the new ones. The script builds each cell from two pieces that the array will reuse.

- source_piece holds one unit source with its cascode finger above it, the gate contacts to the VBIAS and VCAS lines, and the tail via. The array's source_tile will hold four of them. The pitch is the widest device of the slice plus 1 µm, 3.35 µm with the present sizes.
- switch_slice_1u, switch_slice_2u and switch_slice_4u hold n switch pairs (cell switch_pair) at the same pitch, with the latch and driver (cell latch_driver) above them and the gp and gn lines down to the switch gates. The local gate of the plan's switch_slice comes with the decoder and is not in it yet.
- The cell's top adds the guard ring around the sources, the VBIAS and VCAS lines, the tails up to the switch pairs, the rails, one ThickGateOx region and the port labels. The array will draw its own.

The n source drains are alike, so the extraction would name them in any order. We label them in the top cell with the schematic's names (src0 and src1 in cell_2u, src0 to src3 in cell_4u, src in unit_cell), so that LVS and the benches use those.

.. list-table:: Layouts with the present sizes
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
     - 15.63 × 25.285
     - 395.2
     - 29.3
   * - cell_4u
     - 32
     - 16.68 × 25.285
     - 421.8
     - 41.2

The latch and driver set the width of unit_cell and cell_2u, and the four source pieces in their ring set that of cell_4u. DRC, LVS and extraction pass for all three. They also pass with the halved unit length of the half_unit_length fault (L_u = 2.72 µm), which we checked with the same script and generator on a patched copy of the sizes file.

Rows of the 4-unit cell
-----------------------

benches/cell4.sp holds unit_cell and cell_4u side by side on the bias nodes of the unit bench. The gate line comes from a diode of 64 unit devices (mm_ok = 0) fed with 64 I_u, D is high, CLK is low, and each cell's on output sits at VDDA − 0.5 V on its own source. The bench steps the on output of cell_4u by ±25 mV.

- z_lsb_mohm is four times the dV/dI of cell_4u, because the four units share the output.
- current_error_pct compares the current of cell_4u per unit with that of unit_cell.
- source_drain_error_mv is the worst of the four source drains src0 to src3 against src of unit_cell, and tail_error_mv compares the two tails.

.. list-table:: cell_4u rows
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - cell4_z_lsb, impedance per LSB (MΩ, R8)
     - ≥ 16
     - 16,110
     - 14,386
     - 15,723
   * - cell4_current, current per unit against unit_cell (%)
     - ≤ 0.5
     - 2.6e-8
     - 7.1e-8
     - 4.5e-8
   * - cell4_source_drain, worst source drain against unit_cell (mV)
     - ≤ 20
     - 2.6e-5
     - 6.3e-5
     - 1.4e-5
   * - cell4_tail, tail against unit_cell (mV)
     - ≤ 20
     - 9.1e-4
     - 2.3e-3
     - 4.7e-4

These values come from ``signoff run build/scratch/cells.toml --only drc,lvs,pex,spec,rebuilt`` on the extracted cells, in the work tree of commit 8d7f1d2 with the files of these cells added. Its sizes file gives VCAS = 2.053 V, VSWH = 2.84 V and VSWL = 1.779 V. The scratch configuration includes signoff/dac8.limits.toml and adds the three cells, the unit and cell4 benches and these rows. Its converter rows fail there, because the static bench does not exist yet.

The corners are plain, without mismatch, so the two cells differ only by their wiring. The impedance per LSB equals the impedance of unit_cell at each corner to within 0.02 %. With the default tolerances of ngspice the ±25 mV step agreed with a run at reltol = 1e-6 to within 0.02 %.

The rows catch the failure of R2. We cut a copy of the cell_4u schematic to one switch pair of unit width for all four units and ran the bench with ``signoff sim --schematic``. The tail then sat 126 mV, 150 mV and 100 mV away from unit_cell's at tt, ss and ff, and the source drains 2.7 mV to 4.1 mV away. The current per unit moved by less than 0.005 %, so the tail row is the one that catches it.

cell_2u has DRC, LVS, extraction and its rebuilt comparison, but no bench of its own.
