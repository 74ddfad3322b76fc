unit_cell datasheet
===================

unit_cell is one LSB slice of the 8-bit converter. It holds one unit source with its cascode, a differential switch pair, a clocked latch with complementary outputs and a reduced-swing driver. Every cell of the converter is an n-fold copy of this slice, so the sizes and operating point proved here carry into the array.

The figures below come from one run of ``.ci/run`` on a clean clone of commit c67afdf, which ran ``signoff run signoff/dac8.toml`` on the extracted layout. We call it the record run. Process data and sizes come from ``similar-cells process`` and ``similar-cells size dac8`` in the same run.

Circuit
-------

- The unit source (msrc) sinks I_u through its cascode (mcas) into the tail node, which the switch pair (mswp, mswn) steers to IOUTP or IOUTN.
- The latch is transparent while CLK is low and holds while CLK is high, so the cell switches at the falling edge on data that settled while CLK was high.
- The driver's high level is the VSWH rail and its low level the VSWL rail. Its pmos is wide and its nmos narrow, so the switch gates rise faster than they fall.
- The source gate line VBIAS, the cascode gate VCAS and the rails VSWH and VSWL are ports. The bias block and the rail followers come with the switch array.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - description
   * - IOUTP, IOUTN
     - out
     - current outputs, IOUTP carries I_u when D is high
   * - D
     - in
     - data, 3.3 V CMOS
   * - CLK
     - in
     - update clock, transparent while low
   * - VBIAS
     - in
     - gate line of the unit source, from a diode of unit devices
   * - VCAS
     - in
     - cascode gate
   * - VSWH, VSWL
     - in
     - high and low levels of the switch gates
   * - VDDD, VSS
     - supply
     - digital supply, ground and substrate

Sizes
-----

All devices are sg13_hv_nmos and sg13_hv_pmos. The tool sizes the unit source at I_u = 2 mA / 255 = 7.843 µA for σ/I = 0.8 % at ff and −40 °C in the gm/ID form of equation 7. The overdrive at tt is a third of the minimum output voltage (2.5 V) less a saturation margin of 0.25 V, which gives W/L by equation 12.

.. list-table:: Sizes from design/dac8.sizes.toml
   :header-rows: 1

   * - device
     - W (µm)
     - L (µm)
   * - unit source msrc
     - 2.35
     - 5.435
   * - cascode mcas
     - 2.35
     - 0.45
   * - switches mswp, mswn
     - 2.35
     - 0.45
   * - latch nmos / pmos
     - 0.6 / 1.0
     - 0.45 / 0.4
   * - driver nmos / pmos
     - 1.0 / 2.0
     - 0.45 / 0.4

Equations 15 and 16 set VCAS = 2.053 V and VSWH = 2.840 V at the minimum output voltage of 2.5 V, and VSWL = 1.779 V is the highest low level that the driver's nmos still reaches at 3.0 V and the ss corner. doc/sizing.rst gives the method and its check.

The layout is 15.63 µm by 25.29 µm (395.2 µm²), with 23.7 fF of extracted wiring capacitance. The source and cascode sit in a substrate ring at the bottom, the switch pair above them and the latch and driver at the top.

Operating point
---------------

These values are from the unit bench on the extracted cell, with the output at VDDA − 0.5 V and the gate line from a diode of 64 unit devices fed with 64 I_u.

.. list-table::
   :header-rows: 1

   * - corner
     - I_u (µA)
     - VBIAS (V)
     - source drain (V)
     - tail (V)
   * - tt, 3.3 V, 27 °C
     - 7.836
     - 1.214
     - 1.118
     - 1.817
   * - ss, 3.0 V, 85 °C
     - 7.826
     - 1.293
     - 1.057
     - 1.745
   * - ff, 3.6 V, −40 °C
     - 7.847
     - 1.142
     - 1.185
     - 1.896

At ss the source has the least room. Its drain sits at 1.06 V against an overdrive of about 0.70 V (VBIAS less the fitted V_T of 0.595 V), which leaves about 0.36 V.

Sign-off
--------

.. list-table:: unit_cell rows in the record run
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - unit_sigma, σ/I over 60 seeds
     - ≤ 1.0 %
     - 0.736 %
     - 0.632 %
     - 0.870 %
   * - unit_rout (MΩ)
     - ≥ 5
     - 16,112
     - 14,386
     - 15,723
   * - unit_rout_design (MΩ, R8)
     - ≥ 16
     - 16,112
     - 14,386
     - 15,723
   * - switch_steering, I_u on the wrong output (%)
     - ≤ 1
     - 9.3e-6
     - 0.016
     - 2.8e-5
   * - switch_hold, I_u on the wrong output while CLK is high (%)
     - ≤ 1
     - 7.3e-7
     - 1.1e-5
     - 5.3e-7
   * - switch_gate_high against VSWH (mV)
     - ≤ 50
     - 0.0002
     - 0.0058
     - 0.0001
   * - switch_gate_low against VSWL (mV)
     - ≤ 50
     - 0.0003
     - 0.319
     - 0.0001

The impedance is a DC figure. The switch stacks a third device on the cascode, so it reads in GΩ. The gate rows show that the driver settles to its rails. The rails themselves are ideal bench sources here.

DRC, LVS (20 devices and 10 ports), extraction, the lock and the five rebuilt comparisons pass.

Spread margins (R6)
-------------------

The fault half_unit_length halves L_u in the sizes file and rebuilds the netlists and layout. In the record run it raised σ/I to between 1.33 % and 1.81 % on the same seeds, with 1.81 % at ff. This meets the margin of at least 1.2 % at ff for the halved design.

The sized design misses its margin of at most 0.85 % at ff, where the 60 seeds give 0.870 %. It meets it at tt (0.736 %) and ss (0.632 %). This is a listed miss. We did not resize for it, for these reasons.

- The tool predicts 0.799 % at ff, which is the design target.
- The 60-sample estimate of σ has a relative spread of about 9 %, so a design at exactly 0.80 % reads above 0.85 % on roughly a quarter of fixed draws.
- On the schematic, the same seeds gave 0.768 % at ff (``signoff sim`` of the unit bench with ``--schematic`` on commit d0adcda, with the same unit device and the earlier gate voltages). The extracted netlist lists its devices in another order, so we take it that the same seed draws other numbers there. We have not proved this.
- A 300-sample run at tt (``signoff sim`` of the unit bench with ``--samples 300`` on commit 91601ff) gave 0.682 % on the extracted cell and 0.632 % on the schematic, against a prediction of 0.680 %.

Run times
---------

These benchmark figures are from the record run on an 8-core machine. No test is timed.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - ``similar-cells process``
     - 1.7
   * - ``similar-cells size dac8``
     - 0.25
   * - drc, three cells
     - 4.6
   * - lvs, three cells
     - 0.4
   * - pex, three cells
     - 0.4
   * - spec (180 Monte Carlo runs and the corner runs of three benches)
     - 10.3
   * - faults (rebuild, extraction and 180 runs)
     - 15.8
   * - lock, rebuilt
     - 0.1
