Crossings
=========

The sign-off corners pair the slow process with the low supply and heat, and the fast process with the high supply and cold. We run the shortest benches of each block once more, outside CI, at the crossings of the specification's ranges that those corners leave out, and hold each figure to the row of the sign-off.

.. list-table:: Crossings
   :header-rows: 1

   * - corner
     - process
     - VDDA and VDDD
     - temperature
     - resistors and capacitors
   * - ss_cold_low
     - ss
     - 3.0 V
     - −40 °C
     - typical
   * - ss_cold_high
     - ss
     - 3.6 V
     - −40 °C
     - typical
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 °C
     - typical
   * - ff_passives_wcs
     - ff
     - 3.3 V
     - 27 °C
     - wcs
   * - ss_passives_bcs
     - ss
     - 3.3 V
     - 27 °C
     - bcs

The converter's blocks are not run at the crossings yet.

The compute-in-memory column
----------------------------

signoff/cim16_crossings.toml adds the five corners to the column's configuration. We ran the row bench with its 60 samples and the column bench without mismatch, on the schematics and benches of commit 0b4edac.

.. code-block:: none

   signoff sim signoff/cim16_crossings.toml row --schematic --samples 60 -j 4 \
       --corner ss_cold_low,ss_cold_high,ff_hot_low,ff_passives_wcs,ss_passives_bcs
   signoff sim signoff/cim16_crossings.toml column --schematic --samples 0 -j 4 \
       --corner ss_cold_low,ss_cold_high,ff_hot_low,ff_passives_wcs,ss_passives_bcs

.. list-table:: The column at the crossings
   :header-rows: 1

   * - row
     - bound
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ff_passives_wcs
     - ss_passives_bcs
   * - row_sigma, 60 samples
     - at most 0.040
     - 0.0111
     - 0.0110
     - 0.0094
     - 0.0104
     - 0.0099
   * - gain_corners (%)
     - at most 5
     - 4.44
     - 3.88
     - 2.02
     - 2.43
     - 2.38
   * - compliance (mV)
     - at least 0
     - 201.6
     - 117.1
     - 185.0
     - 137.7
     - 166.9
   * - settling (ns)
     - at most 20
     - 0.216
     - 0.202
     - 0.242
     - 0.220
     - 0.228
   * - overhead_current (mA)
     - at most 0.25
     - 0.161
     - 0.172
     - 0.177
     - 0.166
     - 0.189

- The INL and DNL of the levels stay under 2e-5 LSB at every crossing, since the rows are alike without mismatch.
- Every figure meets its row. The gain comes nearest its bound at ss and −40 °C, 4.44 % at code 255, where the 4 × 4 foot carries more than one row source (cim16 datasheet, section Sizing).
- The first run of the row bench held its latch at one with a nodeset and WL low. In some samples at ss_cold_low and ss_cold_high, and in every sample at ff_hot_low, the latch settled at zero instead and the row carried no current. The bench now writes the one with WL high in the operating point, and the figures above are from that bench. The fault lay in the bench, not in the column, so no row was added.
