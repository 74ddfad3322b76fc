unit_cell datasheet
===================

unit_cell is one LSB slice of the 8-bit converter. It holds one unit source with its cascode, a differential switch pair, a clocked latch with complementary outputs and a reduced-swing driver. Every cell of the converter is an n-fold copy of this slice, so the sizes and operating point proved here carry into the array.

The figures below come from one run of ``.ci/run`` on a clean clone of commit b8ae39d on two cores, which ran ``signoff run signoff/dac8.toml`` on the extracted layout. We call it the record run of commit b8ae39d, or the record run where no other run is named. Process data and sizes come from ``similar-cells process`` and ``similar-cells size dac8`` in the same run.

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

Equations 15 and 16 set VCAS = 2.053 V and VSWH = 2.840 V at the minimum output voltage of 2.5 V, and VSWL = 1.779 V is the highest low level that the driver's nmos still reaches at 3.0 V and the ss corner. The note Sizing method gives the method and its check. The bias block makes these lines at each corner from its own replicas (Bias block and switch rails, section Circuit), and the benches below take them from it.

The layout is 15.63 µm by 25.29 µm (395.2 µm²), with 23.7 fF of extracted wiring capacitance. The source and cascode sit in a substrate ring at the bottom, the switch pair above them and the latch and driver at the top.

Operating point
---------------

The unit bench (benches/unit.sp) holds the extracted cell with its on output at VDDA − 0.5 V.

- The gate line comes from a diode of 64 unit devices fed with 64 I_u, with mm_ok = 0, so that the spread is the unit source's alone and a change of L_u moves the overdrive as it would in the array (R6).
- VCAS, VSWH and VSWL come from an instance of the extracted bias block, fed with 4 I_u at IREF from a bench source. The block's own gate line ends on a node of its own.
- rail_decap is left out of this bench. It is open at DC, and its 640 extracted devices would more than double the time of each of the bench's 360 runs in CI (180 samples and the 180 of the half_unit_length fault). The switching, cell4 and rails benches carry it.

.. list-table:: Operating point at VDDA − 0.5 V in the record run
   :header-rows: 1

   * - corner
     - I_u (µA)
     - VBIAS (V)
     - VCAS (V)
     - VSWH (V)
     - VSWL (V)
     - source drain (V)
     - tail (V)
   * - tt, 3.3 V, 27 °C
     - 7.836
     - 1.214
     - 2.053
     - 2.852
     - 2.087
     - 1.118
     - 1.828
   * - ss, 3.0 V, 85 °C
     - 7.834
     - 1.293
     - 2.189
     - 2.718
     - 1.784
     - 1.168
     - 1.641
   * - ff, 3.6 V, −40 °C
     - 7.836
     - 1.142
     - 1.916
     - 2.745
     - 2.201
     - 1.066
     - 1.814

benches/saturation_post.py reads the model's V_DS and V_DSsat (vds and vdss of the PSP model) of the unit source, the cascode and the on switch from the same run. It finds them in the extracted netlist by their nets (gate on VBIAS, gate on VCAS, a diffusion on IOUTP), in either order of drain and source, and fails unless it finds exactly one of each.

.. list-table:: Saturation margin V_DS − V_DSsat in the record run (V)
   :header-rows: 1

   * - corner
     - unit source
     - cascode
     - on switch
   * - tt
     - 0.648
     - 0.551
     - 0.813
   * - ss
     - 0.641
     - 0.283
     - 0.671
   * - ff
     - 0.649
     - 0.622
     - 1.162

The cascode has the least room, at ss, where the bias block raises VCAS to 2.189 V and VSWH sits at 2.72 V. The margin of the source stays near 0.64 V at every corner, because the block sets VCAS so that the source's drain follows VBIAS (Bias block and switch rails, section Circuit).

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
     - 0.752 %
     - 0.651 %
     - 0.882 %
   * - unit_rout (MΩ)
     - ≥ 5
     - 16,119
     - 15,308
     - 14,062
   * - unit_rout_design (MΩ, R8)
     - ≥ 16
     - 16,119
     - 15,308
     - 14,062
   * - unit_current, I_u against the sizes file (%)
     - ≤ 1
     - 0.096
     - 0.110
     - 0.086
   * - unit_saturation, least margin of source, cascode and on switch (V)
     - ≥ 0.1
     - 0.551
     - 0.283
     - 0.622
   * - switch_steering, I_u on the wrong output (%)
     - ≤ 1
     - 6.5e-4
     - 0.015
     - 6.2e-4
   * - switch_hold, I_u on the wrong output while CLK is high (%)
     - ≤ 1
     - 5.0e-4
     - 5.8e-4
     - 4.1e-4
   * - switch_gate_high against the quiet VSWH (mV)
     - ≤ 50
     - 1.06
     - 1.33
     - 1.00
   * - switch_gate_low against the quiet VSWL (mV)
     - ≤ 50
     - 1.11
     - 1.93
     - 0.88

- The impedance is the small-signal dV/dI of the on output at 1 Hz. The switch stacks a third device on the cascode, so it reads in GΩ. The bench took it before as the difference of two DC solutions 50 mV apart, which rests on about 3 pA out of 7.8 µA. On the extracted cell that difference came within 0.6 % of the small-signal figure at each corner, but a one-sided difference over 25 mV read 2.3 % high at ff, and with KLU and node sets the difference came out negative on one Monte Carlo sample. These trials ran in the work tree of commit 29e5cf0 before it was committed.
- unit_current and unit_saturation fail on a stack that has left saturation, which the impedance rows pass. With the cascode gate at 1.3 V (the fault cascode_gate_low), ``signoff sim`` of the unit bench on a patched copy of commit 29e5cf0 read 2.03 %, 5.93 % and 0.997 % under I_u and margins of 0.017 V, −0.093 V and 0.127 V at tt, ss and ff, while the impedance still read 1,392 MΩ, 405 MΩ and 6,869 MΩ. In the record run the [[fault]] entries caught it with 5.91 % under I_u and a margin of −0.093 V at ss.
- The switching bench (benches/switching.sp) runs the cell beside cell_2u and cell_4u at 200 MHz on the same bias block, with one rail_decap on the rails. The three cells load the rails together (Current cells of 2 and 4 units, section Switching). The gate rows compare each settled gate with the rail's quiet value, taken 2.4 ns into the run before the first clock edge, so a rail that sags under the driver's load shows in them. The quiet values are those of the operating point table.
- The steering rows now run the off switch at the bias block's VSWL at each corner, 2.087 V at tt and 2.201 V at ff, where the earlier bench held the ss level of 1.779 V at every corner. The share on the wrong output stays under 0.016 % of I_u.

DRC, LVS (20 devices and 10 ports), extraction, the rebuilt comparisons and the lock check pass.

Spread margins (R6)
-------------------

The fault half_unit_length halves L_u in the sizes file and rebuilds the netlists and layout. In the record run it raised σ/I to between 1.22 % and 1.63 % on the same seeds, with 1.63 % at ff. This meets the margin of at least 1.2 % at ff for the halved design.

The sized design reads 0.882 % at ff, 0.752 % at tt and 0.651 % at ss. It passes the unit_sigma row but misses its margin of at most 0.85 % at ff in this run. The record run of commit c67afdf read 0.870 % at ff and missed it too, and the record run of commit 29e5cf0 read 0.798 % and met it. The sizes have not changed over these runs. Between the last two, the deck's bias block changed with the rails, with 7 more fingers on each pull-up and a narrower follower replica, and the draw of a fixed seed depends on the other devices of the deck, as the first point below shows. In the same run the prediction check, whose deck holds one unit device on a diode of mismatch-free units, read 0.769 % at ff on seeds 1 to 60 (Sizing method, section Prediction check).

- The numbers that a fixed seed gives a device depend on the other devices of the deck, and the unit bench now holds the bias block. With the lines and the sizes unchanged, adding rail_decap to the deck moved I_u of seed 1 at tt from 7.833 µA to 7.864 µA in a trial on the extracted cells of commit 29e5cf0.
- The tool predicts 0.799 % at ff, which is the design target.
- The 60-sample estimate of σ has a relative spread of about 9 %, so a design at exactly 0.80 % reads above 0.85 % on roughly a quarter of fixed draws. A change of the deck can therefore bring the miss back without any change of the design, as it came back in this run.
- A 300-sample run at tt (``signoff sim`` of the unit bench with ``--samples 300`` on commit 91601ff) gave 0.682 % on the extracted cell and 0.632 % on the schematic, against a prediction of 0.680 %.

Run times
---------

These figures are from the record run, which ran on cores 0 and 1 of an 8-core machine. The checks cover all eleven cells of signoff/dac8.toml. No test is timed.

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - pytest (442 tests)
     - 368
   * - ``similar-cells process``
     - 3.0
   * - ``similar-cells size dac8``
     - 13.7
   * - drc, eleven cells
     - 64.7
   * - lvs, eleven cells
     - 73.1
   * - pex, eleven cells
     - 118.8
   * - spec, all benches
     - 1,553
   * - faults, six entries
     - 562
   * - whole ``.ci/run``
     - 2,679

In the record run of commit 29e5cf0, the unit bench's runs took 561 s together, about 3 s each, and the 180 runs of the half_unit_length fault 551 s one after another. The note Timing of the converter's benches gives the other benches.
