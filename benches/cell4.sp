cell_4u against unit_cell and I_u on one gate line
.include $ROOT/build/netlists/sizes.spice
.csparam i_target={i_u}

* GATE LINE
* The same diode of 64 unit devices as the unit bench, with mm_ok = 0, feeds both cells.
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS BLOCK AND RAILS
* As in the unit bench, the block's own gate line ends on GATEREF.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
iref 0 IREF {4*i_u}
xbias IREF GATEREF VCAS VSWH VSWL VDDA VDDD 0 0 bias
xdecap VSWH VSWL 0 rail_decap

* INPUTS
vd D 0 {vdd}
vclk CLK 0 0

* UNIT CELL
vunitp UNITP 0 {vdd-0.5}
vunitn UNITN 0 {vdd}
xunit UNITP UNITN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell

* CELL OF 4 UNITS
* vstep carries the AC signal for dV/dI at its on output.
vcellp CELLP step {vdd-0.5}
vstep step 0 0 ac 1
vcelln CELLN 0 {vdd}
xcell CELLP CELLN D CLK VBIAS VCAS VSWH VSWL VDDD 0 cell_4u

* as in the unit bench
.option noopiter

.control
set num_threads=1

* operating point at VDDA - 0.5 V
op
let i_cell = -i(vcellp)
let i_unit = -i(vunitp)
let i_cell_per_unit = i_cell / 4
let current_error_pct = 100 * abs(i_cell_per_unit - i_unit) / i_unit
let i_u_error_pct = 100 * abs(i_cell_per_unit - i_target) / i_target

* bias points
let v_source_drain = v(xunit.src)
let source_drain_error_mv = 1000 * abs(v(xcell.src0) - v_source_drain)
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src1) - v_source_drain))
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src2) - v_source_drain))
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src3) - v_source_drain))
let tail_error_mv = 1000 * abs(v(xcell.tail) - v(xunit.tail))

print i_unit i_cell_per_unit current_error_pct i_u_error_pct
print source_drain_error_mv tail_error_mv

* V_DS and V_DSsat of every device, from which saturation_post.py takes those of xcell
show all : vds vdss

* The four units share the output, so one LSB sees four times the cell's small-signal impedance.
ac lin 1 1 1
let z_lsb_mohm = 4 / abs(real(i(vcellp))) / 1e6
print z_lsb_mohm
.endc
.end
