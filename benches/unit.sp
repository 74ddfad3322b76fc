unit_cell output current and output impedance
.include $ROOT/build/netlists/sizes.spice

* GATE LINE
* A diode of 64 unit devices fed with 64 I_u, as the bias block feeds the array.
* mm_ok = 0 keeps its mismatch out, so the spread is the unit source's alone.
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS AND SUPPLY
vcas VCAS 0 {vcas}
vswh VSWH 0 {vswh}
vswl VSWL 0 {vswl}
vddd VDDD 0 {vdd}

* INPUTS
vd D 0 {vdd}
vclk CLK 0 0

* OUTPUTS
* vstep offsets the on output by plus and minus 25 mV for dV/dI.
voutp IOUTP step {vdd-0.5}
vstep step 0 0
voutn IOUTN 0 {vdd}

xdut IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell

.control
set num_threads=1
dc vstep -0.025 0.025 0.025
let iout = -i(voutp)
let i_unit = iout[1]
let rout_mohm = 0.05 / (iout[2] - iout[0]) / 1e6
print i_unit rout_mohm

* operating point at VDDA - 0.5 V, for the datasheet
let v_gate = v(VBIAS)[1]
let v_source_drain = v(xdut.src)[1]
let v_tail = v(xdut.tail)[1]
print v_gate v_source_drain v_tail
.endc
.end
