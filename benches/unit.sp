unit_cell output current, saturation margins and output impedance
.include $ROOT/build/netlists/sizes.spice
.csparam i_target={i_u}

* GATE LINE
* A diode of 64 unit devices fed with 64 I_u, as the bias block feeds the array.
* mm_ok = 0 keeps its mismatch out, so the spread is the unit source's alone.
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS BLOCK
* The block gives VCAS, VSWH and VSWL at the corner. Its own gate line ends on GATEREF, so that
* the unit source keeps the diode's gate line above (R6). rail_decap is left out: it is open at DC,
* and its 560 extracted devices would more than double the time of each of the bench's 360 runs in CI.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
iref 0 IREF {4*i_u}
xbias IREF GATEREF VCAS VSWH VSWL VDDA VDDD 0 0 bias

* INPUTS
vd D 0 {vdd}
vclk CLK 0 0

* OUTPUTS
* vstep carries the AC signal for dV/dI at the on output.
voutp IOUTP step {vdd-0.5}
vstep step 0 0 ac 1
voutn IOUTN 0 {vdd}

xdut IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell

* The first plain Newton attempt does not converge from zero on this deck, so the operating point
* starts with gmin stepping. In a trial on the extracted cells this cut a run from 516 to 314 iterations.
.option noopiter

.control
set num_threads=1

* operating point at VDDA - 0.5 V
op
let i_unit = -i(voutp)
let i_u_error_pct = 100 * abs(i_unit - i_target) / i_target
print i_unit i_u_error_pct
let v_gate = v(VBIAS)
let v_cascode_gate = v(VCAS)
let v_switch_high = v(VSWH)
let v_switch_low = v(VSWL)
let v_source_drain = v(xdut.src)
let v_tail = v(xdut.tail)
print v_gate v_cascode_gate v_switch_high v_switch_low v_source_drain v_tail

* V_DS and V_DSsat of every device, from which saturation_post.py takes those of xdut
show all : vds vdss

* dV/dI as the small-signal impedance at 1 Hz. A difference of two DC solutions would rest on
* a few pA out of 7.8 uA, under the solver's current tolerance.
ac lin 1 1 1
let rout_mohm = 1 / abs(real(i(voutp))) / 1e6
print rout_mohm
.endc
.end
