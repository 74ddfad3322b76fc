Bias block and switch rails
===========================

The bias block turns the external reference IREF into the four lines of the array: the source gate line VBIAS, the cascode gate VCAS and the switch rails VSWH and VSWL. rail_decap holds the decoupling of the two rails, and dac8 places it beside the switch array. Both cells come from generators/bias.py. ``make netlists`` writes build/netlists/bias.spice and rail_decap.spice, the LVS schematics in cells/ are copies of them, and their [[rebuilt]] entries in signoff/dac8.toml compare the two. ``make layout`` draws them with layout/bias.py and layout/rail_decap.py, which read the generator's device table, so the two views list the same devices.

Circuit
-------

The block has three bias branches, each of at most 4 I_u, and the two rail followers.

- IREF diode. IREF (4 I_u = 31.4 µA, sunk into the chip) flows through four cascode replicas (W_u, 0.45 µm, gates on VCAS) into four diode-connected unit devices (W_u, L_u) whose gate is VBIAS. It is a copy of the array's source tile, and its devices lie as the array's, with the current along y. The cascodes keep the diodes' drains near the array's source drain, so a unit source at VDDA − 0.5 V copies I_u to 0.03 %. The four diodes return their sources on a port of their own, VSSREF, which carries the diode's current and nothing else. An nmos held on by VDDA (0.5 µm by 2 µm) joins the IREF pin to the gate line. It carries no DC current and keeps the pad and the gates of 256 sources on nets of their own. dac8 places the block as bias_direct, drawn without this nmos, so there the IREF pin drives the diode directly (dac8 datasheet, section Schematic).
- VCAS branch, on VDDA. A unit device on VBIAS sinks I_u from a pmos diode, whose mirror sources 2.5 I_u into a stack of five diode-connected cascode replicas over three diode-connected unit devices. The unit diodes run below I_u's density and sit about 0.1 V under VBIAS, which is where equation 15 puts the source drain at every corner. The cascode replicas add the cascode's V_GS with its body effect on top.
- Reference branch, on VDDD. Four columns of 0.75 I_u each set the followers' gates.

  * refeq, equation 16: a switch replica (2 W_sw at L_sw) over a pmos diode to VSS. The pmos diode's source stands for the tail, and the replica adds the switch's V_GS with its body effect.
  * refcap, the follower's headroom: a pmos diode from VDDD at about four times the followers' density. Its V_SG exceeds the follower's by 0.3 V at ss, so its follower holds VSWH the tool's FOLLOWER_HEADROOM_V of 0.3 V under VDDD.
  * refdrv, the driver's limit: an nmos diode from VDDD (1.425 µm by 0.7 µm) runs near 0.3 V of overdrive, so its source sits at VDDD less the threshold at the VSWL level and 0.3 V, the driver's limit of the tool. A pmos replica of the follower at the follower's density hangs from it, so the follower puts VSWL on that node.
  * refoff, the switch's off level: a long nmos diode (1.91 µm by 10 µm) fed from the VDDD mirror. It binds at ff only.

- Followers, on VDDD. Each rail has two pmos source followers (40 fingers of 10 µm by 0.5 µm, wells tied to the rail) and a pmos current source of 55 fingers that pulls it up. The pull-ups mirror a VDDD mirror leg of I_u, which gives the tool's follower_bias_ua of 1.23 mA. Of two followers on one rail the one with the lower gate carries the current, so VSWH is the lower of equation 16 and VDDD − 0.3 V, and VSWL the lower of the off level and the driver's limit, as in the tool's gate_biases.
- Follower gates. Each gate has 2 pF of nmos capacitance to VSS (10 fingers of 10 µm by 5 µm), so that the followers' gate-source capacitance does not drag the gates with the rail. In a schematic trial of an earlier revision of the references, with ideal 2 pF on the gates, the error of the rails at the next falling edge fell from 13.6 mV to 9.8 mV on VSWH and from 14.9 mV to 11.5 mV on VSWL.
- rail_decap. 32 nmos capacitors of 10 fingers of 10 µm by 5 µm on each rail, gates on the rail and the rest on VSS. Each rail has 16,000 µm² of gate against the tool's decoupling_pf of 61.37 pF, which is the worst step charge over 25 mV. The generator counts on 3.9 fF/µm², under the least density of 4.03 fF/µm² that the model gives at 1.78 V.

The block has two grounds. VSS takes the substrate, the bodies and every other device, among them the rail followers, whose 2.3 mA it returns. VSSREF takes only the sources of the IREF diode. In dac8 VSSREF runs on a line of its own to the source array's VSS band next to its centre row, so the diode's sources stand where the array's sources stand, and VSS runs on a wide line of its own to the VSS pin (dac8 datasheet, section Layout). In the first top layout one 0.24 µm line carried both, which lifted the diode's sources 41 mV above the array's and the full scale by 14 % (design review R23). The benches of the block alone tie both ports to ground.

We chose pmos followers with pmos current-source pull-ups for both rails.

- An nmos follower from VDDD can't reach VSWH. At 2.70 V it would need its gate near 3.7 V, above VDDD at ss.
- A pmos follower sinks without limit, which is what VSWL needs when the gates fall. It sources only its pull-up's current.
- For VSWH the charge of the rising gates comes from the decoupling, which the tool sizes for a sag of 25 mV at the edge. The pull-up then recharges the rail with up to 1.23 mA, four times the average current of a code pattern that switches every cell in every period.
- A flipped voltage follower would also source actively, but its loop would see the 61 pF rail as a load pole and need compensation. The plain follower meets the 50 mV of R4 with 13 mV on VSWH in the record run of commit b8ae39d, so we kept it.

.. list-table:: Ports of bias
   :header-rows: 1

   * - port
     - direction
     - description
   * - IREF
     - in
     - reference current, 4 I_u sunk into the chip, at VBIAS (1.14 V to 1.29 V)
   * - VBIAS
     - out
     - source gate line of the array
   * - VCAS
     - out
     - cascode gate line
   * - VSWH, VSWL
     - out
     - high and low rails of the switch drivers
   * - VDDA
     - supply
     - VCAS branch and the gate-line nmos
   * - VDDD
     - supply
     - reference branch, followers and their pull-ups
   * - VSS
     - supply
     - ground and substrate, and the return of the followers and of every branch but the IREF diode
   * - VSSREF
     - supply
     - return of the IREF diode's sources alone

.. list-table:: Ports of rail_decap
   :header-rows: 1

   * - port
     - direction
     - description
   * - VSWH, VSWL
     - in
     - the rails, each on the gates of its capacitors
   * - VSS
     - supply
     - ground and substrate

Sizes
-----

The unit devices and cascode replicas take W_u, L_u and the cascode's size from design/dac8.sizes.toml, so they follow a change of the sizes, as in the half_unit_length fault. The other sizes are design choices in generators/bias.py, given per I_u and scaled with each column's current.

.. list-table:: Devices of bias with the present sizes (W of one finger)
   :header-rows: 1

   * - devices
     - type
     - W × L (µm)
     - fingers or devices
   * - IREF diode, VCAS stack's diodes, mirror legs and sinks
     - nmos
     - 2.35 × 5.435 (1.76 × 5.435 for the two sinks)
     - 11 devices
   * - cascode replicas
     - nmos
     - 2.35 × 0.45
     - 9 devices
   * - switch replica of refeq
     - nmos
     - 3.525 × 0.45
     - 1
   * - driver-limit and off-level diodes
     - nmos
     - 1.425 × 0.7 and 1.91 × 10
     - 1 each
   * - gate-line nmos
     - nmos
     - 0.5 × 2
     - 1
   * - VDDA mirror
     - pmos
     - 1 × 2
     - 2 and 5 fingers
   * - VDDD mirror leg and column sources
     - pmos
     - 3.5 × 0.5 and 2.625 × 0.5
     - 1 and 2
   * - tail replica, headroom diode, follower replica
     - pmos
     - 4.5 × 2, 1.5 × 1, 1.915 × 0.5
     - 1 each
   * - followers
     - pmos
     - 10 × 0.5
     - 4 devices of 40 fingers
   * - pull-ups
     - pmos
     - 10 × 0.5
     - 2 devices of 55 fingers
   * - gate decoupling
     - nmos
     - 10 × 5
     - 4 devices of 10 fingers

Currents
--------

These currents are from the bias bench on the extracted cells, in the record run of commit b8ae39d (``.ci/run`` on a clean clone, on two cores). The branch currents are the drain currents of the devices that join each branch to its supply, which the bench's post script reads from the run.

.. list-table:: Currents per supply
   :header-rows: 1

   * - supply and branch
     - tt
     - ss
     - ff
   * - IREF, the IREF diode (µA)
     - 31.37
     - 31.37
     - 31.37
   * - VDDA, the VCAS branch (I_u)
     - 3.52
     - 3.50
     - 3.54
   * - IREF and VDDA, the plan's analog bias current (µA)
     - 58.99
     - 58.80
     - 59.14
   * - VDDD, the reference branch (I_u)
     - 3.06
     - 3.02
     - 3.11
   * - VDDD, pull-up of VSWH (µA)
     - 1,170
     - 1,126
     - 1,194
   * - VDDD, pull-up of VSWL (µA)
     - 1,216
     - 1,220
     - 1,219
   * - VDDD, whole block (µA)
     - 2,418
     - 2,378
     - 2,445

The analog bias current stays under the plan's 0.13 mA even if the reference branch on VDDD is counted with it. The pull-up of VSWH has 0.28 V at ss and reads 8 % under the pull-up of VSWL there, at the edge of saturation.

Layout
------

layout/bias.py places the nmos devices in a row over a ptap bus and the pmos devices in a row of six wells under their ntap buses, one well for each body net (VDDA, the tail replica, the follower replica, VDDD, VSWH and VSWL). A channel between the rows holds one Metal3 track for each net, with VSS on the lowest, so that the level above can widen its line from the port downwards. Every terminal reaches its track by a vertical stub, Metal2 from the nmos row and Metal4 from the pmos row, so the stubs never meet. The ports are Metal1 pads at the channel's left end. A Metal5 bus 6 µm wide over the channel, joined to the VSS track by via stacks every 2 µm, carries the rail followers' return to the port's edge, where dac8 takes it on. With the 0.24 µm track alone the extracted dac8 held the whole block's ground 39 mV above the VSS pin at tt, and the IREF diode's body with it (design review R23). layout/rail_decap.py stacks the capacitors in rows of two devices for each rail, VSWH on the left, with a ptap bus under every row. Metal2 spines join the gate bars of each rail and the ptap buses.

.. list-table:: Layouts with the present sizes, bias in the 2-core run of commit 1d40214 and rail_decap in the record run of commit b8ae39d
   :header-rows: 1

   * - cell
     - devices
     - size (µm)
     - area (µm²)
     - wiring (fF)
   * - bias
     - 42
     - 322.6 × 38.0
     - 12,271
     - 1,229
   * - rail_decap
     - 64
     - 224.9 × 205.6
     - 46,231
     - 4,291

DRC, LVS, extraction and the rebuilt comparisons pass for both cells. The layouts also pass DRC and LVS with the halved unit length of the half_unit_length fault.

Rows
----

The bias bench (benches/bias.sp) holds the extracted bias, rail_decap and unit_cell at each corner, with IREF from a bench current source and VDDA and VDDD at {vdd}. The unit cell's on output sits at VDDA − 0.5 V. benches/bias_post.py compares the lines with [bias_corner] of the sizes file at SIGNOFF_CORNER and sums the branch currents. Two more copies of rail_decap on bench copies of the rails give the decoupling of each rail from an AC run at 1 MHz.

The rails bench (benches/rails.sp) drives the 65 switch pairs of the converter (63 cell_4u, one cell_2u and one unit_cell) from bias and rail_decap at ss and 3.0 V. D steps from 0 to 1 just after a rising edge of the 200 MHz clock, every cell switches at the next falling edge, and the bench reads each rail at the falling edge after that against its value before the step. The outputs sit at {vdd} − 0.5 V.

The rail rows alone would pass if the cells never switched, or switched before the sample of the quiet rails at 2.9 ns. The row rails_step therefore takes the IOUTP current at the judging edge less its current at 2.9 ns, and holds that step within 1 % of 255 I_u.

The unit, switching and cell4 benches also take VCAS, VSWH and VSWL from an instance of bias fed with 4 I_u at IREF, so the cell rows hold at the levels in the table below (see the unit_cell datasheet and the note Current cells of 2 and 4 units).

.. list-table:: Rows of the bias block and the rails
   :header-rows: 1

   * - row
     - bound
     - tt
     - ss
     - ff
   * - bias_vcas, VCAS against equation 15 (mV)
     - ≤ 50
     - 0.31
     - 3.42
     - 18.99
   * - bias_vswh, VSWH against its target (mV)
     - ≤ 50
     - 12.08
     - 17.95
     - 25.67
   * - bias_vswl, VSWL against its target (mV)
     - ≤ 50
     - 0.37
     - 4.84
     - 4.66
   * - bias_unit_current, I_u of a unit cell (%)
     - ≤ 1
     - 0.028
     - 0.020
     - 0.031
   * - bias_branches, worst branch (I_u)
     - ≤ 4
     - 3.52
     - 3.50
     - 3.54
   * - bias_analog_current, IREF and VDDA (µA)
     - ≤ 130
     - 58.99
     - 58.80
     - 59.14
   * - rail_decoupling, least decoupling over 61.37 pF (%)
     - ≥ 0
     - 17.5
     - 11.8
     - 23.0
   * - rails_vswh, VSWH at the next falling edge (mV)
     - ≤ 50
     -
     - 12.98
     -
   * - rails_vswl, VSWL at the next falling edge (mV)
     - ≤ 50
     -
     - 15.55
     -
   * - rails_step, IOUTP step against 255 I_u (%)
     - ≤ 1
     -
     - 0.014
     -

These values come from the record run of commit b8ae39d on the extracted cells.

.. list-table:: Lines at each corner in the same run, against [bias_corner] of the sizes file (V)
   :header-rows: 1

   * - corner
     - VBIAS
     - VCAS
     - VSWH
     - VSWL
   * - tt, 3.3 V, 27 °C
     - 1.2149
     - 2.0527 (2.053)
     - 2.8521 (2.840)
     - 2.0866 (2.087)
   * - ss, 3.0 V, 85 °C
     - 1.2934
     - 2.1886 (2.192)
     - 2.7180 (2.700)
     - 1.7838 (1.779)
   * - ff, 3.6 V, −40 °C
     - 1.1418
     - 1.9160 (1.897)
     - 2.7447 (2.719)
     - 2.2007 (2.196)

The rails bench also reports the currents of the step at ss. In the record run IOUTP carried 0.0003 µA before the step and 2,000.27 µA at the judging edge, against 255 I_u = 2,000.0 µA. The switch array drew 1.42 pC from VSWH and returned 1.49 pC to VSWL over the period after the step, 283 µA and 298 µA on average. The tool predicts 1.534 pC on each rail for the same step, so the decoupling sized from it is conservative. Over that period the bias block drew 2,389 µA from VDDD (2,378 µA before the step) and the cells' latches 2,123 µA. The rails moved by at most 18.2 mV (VSWH) and 20.0 mV (VSWL).

Open points
-----------

- The rows are plain corners. A Monte Carlo of the bias bench on the schematic (``signoff sim build/scratch/bias.toml bias --schematic --corner tt --samples 300``) gave a spread of 5.5 mV on VCAS, 12.6 mV on VSWH and 8.7 mV on VSWL, with worst errors of 15.3 mV, 48.1 mV and 28.9 mV. Runs of 60 seeds with mismatch in one group of devices at a time put 11 mV of the VSWH spread on the VDDD mirror (its leg and the column source of refeq), whose current error the two diodes of refeq turn into voltage. Larger mirror devices would cut it, but the pull-ups share the mirror's length, so they would grow too.
- rail_decap takes 46,200 µm², about twice the analog area of the cost model. Its size follows the tool's decoupling_pf, which the rails bench shows to be conservative.
- VSWH is furthest from its target at ff, 25.7 mV above it, and VCAS 19 mV above equation 15 there.
- The bias rows hold the block with one unit cell. The gate line with the array's 256 gates behind the gate-line nmos is not simulated yet.
