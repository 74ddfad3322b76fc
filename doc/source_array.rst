Source array
============

source_array holds every current source of the 8-bit converter: 8 × 8 tiles of four unit pieces in a ring of dummy tiles, on a VSS mesh that carries the full-scale current. Each piece is the source_piece of the current cells, a unit source with its cascode finger above it, so the array's devices are drawn exactly as in the signed-off cells.

Circuit
-------

- Unary cell xu\ *k* is an instance of source_4u, four unit sources msrc0 to msrc3 (W_u, L_u) with their cascode fingers mcas0 to mcas3 (W_u, 0.45 µm) on one tail, as in cell_4u. Each unit is its own device.
- The binary tile holds xb0 (source_1u, one piece), xb1 (source_2u, two pieces) and one dummy piece (dummy_1u).
- The 36 ring tiles xring1 to xring36 are instances of dummy_4u, numbered from the bottom row up and from left to right.
- A dummy device has its gate, drain, source and body on VSS. Bodies of all devices are on VSS.

.. list-table:: Ports, in this order
   :header-rows: 1

   * - port
     - description
   * - xb0_tail, xb1_tail, xu1_tail .. xu63_tail
     - cascode drains of each cell, pins on Metal3 along the top edge
   * - VBIAS
     - unit source gates, Metal3 pin on the bottom edge
   * - VCAS
     - cascode gates, Metal3 pin on the bottom edge
   * - VSS
     - unit sources, dummies and substrate, Metal5 pin over the bottom band

generators/source_array.py writes the schematic, and the committed copy in cells/ is compared with the rebuilt one by a [[rebuilt]] entry of signoff/dac8.toml.

We keep the dummies in the schematic as they are drawn, every terminal on VSS, and LVS reports all 800 devices matched. A dummy drawn with a terminal off VSS would no longer equal its schematic device and would fail the match.

Floorplan
---------

layout/floorplan.py holds what the source and switch arrays share, and the switch array reads it to place its tail pins.

- Physical column *c* spans *c* · COLUMN_PITCH to (*c* + 1) · COLUMN_PITCH from the left edge of column 0, with COLUMN_PITCH = 18 µm. Physical row 0 is the bottom row, farthest from the switch array.
- Unary cell xu\ *k* sits at logical tile divmod(*k* − 1, 8) and at the physical tile (order[row], order[column]) with the sizes file's [floorplan] order. The binary tile is (7, 7).
- A tile's first piece starts 2.4 µm into its column, and the pieces follow at the pitch of the current cells (3.35 µm with the present sizes).
- Each column has nine tail tracks spread over the span of a tile's four tail vias, 1.255 µm apart. A unary tile's tail takes the track of its physical row. In column 7, xb1 takes track 7 and xb0 track 8.
- tail_x(sizes) returns the x of every tail pin in the contract's order, and refuses a tile that would leave less than 2 µm of the column for the VSS channel.

Layout
------

layout/source_array.py draws the array from three tile cells placed 100 times: source_tile, binary_tile and dummy_tile. The row pitch is 10.545 µm with the present sizes and follows L_u.

- In a source tile, a Metal2 bar joins the four tail vias, and a Via2 at the tile's track takes the tail up to the top edge on Metal3. The tracks of the lower rows pass over the upper tiles on Metal3, where the tiles have no other metal.
- In the binary tile, xb1's bar joins pieces 1 and 2 out to its track, and xb0 rises from piece 0 over that bar on a second Metal2 level.
- Dummy pieces tie gate, drain and source to VSS with Metal1 at the right of each piece, where the gate pads already sit.
- The VBIAS and VCAS lines run on Metal2 along each grid row, as in the cells, from two Metal3 spines in the channel left of column 0 down to their pins. In row 7 they stop short of the binary tile's dummy.

The whole 2 mA leaves through VSS, so we built its mesh for a drop between sources well under a millivolt.

.. list-table:: VSS mesh
   :header-rows: 1

   * - part
     - metals
     - size
   * - stripe under each tile row, with a ptap strip
     - Metal1, Metal2
     - 1.4 µm high, across the array
   * - channel between tile columns
     - Metal1, Metal3
     - 3 µm wide, full height
   * - strap over each channel
     - Metal4, Metal5
     - 8 µm wide, full height
   * - band around the dummy ring, with a ptap ring
     - Metal1 to Metal5 (no Metal3 on the top side, which the tails cross)
     - 6 µm wide

Via arrays join the stripe to the channel and strap at every crossing, and every level of the band. The script takes about 5 s.

Results
-------

.. list-table:: Sign-off of source_array with the present sizes, parasitics = "rc"
   :header-rows: 1

   * - figure
     - value
   * - size
     - 189.6 × 118.05 µm, 22,382 µm²
   * - devices
     - 800, of which 290 are dummies
   * - DRC, LVS and extraction
     - pass, in 21 s, 9 s and 64 s on 8 cores
   * - wiring
     - 1,559 fF and 44,610 resistors

The record run of commit b8ae39d (``.ci/run`` on a clean clone, on two cores) gave the same size and wiring, and its LVS matched the 800 devices and 68 ports.

DRC and LVS also pass with the halved unit length of the half_unit_length fault (L_u = 2.72 µm, row pitch 7.83 µm), which we checked on a patched copy of the sizes file.

We ran one DC operating point of the extracted array at tt, with a scratch deck outside the repository. VBIAS came from a diode of 64 unit devices fed with 64 I_u, VCAS was the sizes file's [bias_corner.tt] vcas_v (2.053 V), every tail was held at 1.8 V and VSS was the reference.

.. list-table:: DC check at tt
   :header-rows: 1

   * - figure
     - value
   * - VBIAS
     - 1.2145 V
   * - mean current of a unary cell
     - 31.329 µA
   * - current per unit of the 65 cells against their mean
     - −0.0015 % to +0.0055 %
   * - VSS at the 255 unit sources against the VSS port
     - 0.106 mV to 0.127 mV
   * - largest VSS difference between two unit sources
     - 0.022 mV

With gm/I_D of 3.3 /V, 0.022 mV moves a unit's current by 0.007 %.

VSS holds 42,438 of the 44,610 extracted resistors. The operating point took 8 s with ``.option klu rshunt=1e12`` and 186 s with ngspice's default solver, so benches of the array should use KLU.
