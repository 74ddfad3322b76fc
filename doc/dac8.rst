Converter tile
==============

dac8 is the whole 8-bit converter, built from the signed-off cells without changing any of them. generators/dac8.py writes its schematic and layout/dac8.py draws it from the built layouts of the cells in build/gds, so ``make layout`` must draw the cells first, as its order does.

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
     - VBIAS, VCAS, VSWH, VSWL, VDDA, VDDD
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
- The decoders' VDDD and VSS rails join Metal5 bars. The VDDD bar is fed by the switch array's left VDDD strap, which runs on to the VDDD pin. The VSS bar is fed by the switch array's right VSS strap.

The full-scale current leaves through the source array's VSS band. The VSS port is a Metal5 pin over the whole bottom band, drawn down to the tile's edge, so the current reaches it along the band and not at one point. IOUTP and IOUTN leave on the switch array's 2 um Metal2 output straps, which run up to the tile's top edge.

.. list-table:: Ports of dac8
   :header-rows: 1

   * - port
     - edge
     - metal
   * - D7 to D0
     - top
     - Metal3
   * - CLK
     - top
     - Metal4
   * - IOUTP, IOUTN, VDDD
     - top
     - Metal2
   * - IREF, VDDA
     - bottom
     - Metal4
   * - VSS
     - bottom
     - Metal5

Fill
----

dac8 is a finished tile, so its [[cell]] entry sets density = true. The script fills the free area of Activ, Metal1 to Metal5, TopMetal1 and TopMetal2 with squares on the filler datatype 22, which the density rules count with the drawn layers. Each layer keeps its squares away from its own drawn shapes, and Activ fill also keeps away from GatPoly, Cont, NWell, pSD and the thick oxide. The fill squares touch no drawn metal, so LVS sees no change.
