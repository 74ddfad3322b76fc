cell_4u against unit_cell on one gate line
.include $ROOT/build/netlists/sizes.spice

* GATE LINE
* The same diode of 64 unit devices as the unit bench, with mm_ok = 0, feeds both cells.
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

* UNIT CELL
vunitp UNITP 0 {vdd-0.5}
vunitn UNITN 0 {vdd}
xunit UNITP UNITN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell

* CELL OF 4 UNITS
* vstep offsets its on output by plus and minus 25 mV for dV/dI.
vcellp CELLP step {vdd-0.5}
vstep step 0 0
vcelln CELLN 0 {vdd}
xcell CELLP CELLN D CLK VBIAS VCAS VSWH VSWL VDDD 0 cell_4u

.control
set num_threads=1
dc vstep -0.025 0.025 0.025
let i_cell = -i(vcellp)
let i_unit = -i(vunitp)[1]
let i_cell_per_unit = i_cell[1] / 4

* The four units share the output, so one LSB sees four times the cell's impedance.
let z_lsb_mohm = 4 * 0.05 / (i_cell[2] - i_cell[0]) / 1e6
let current_error_pct = 100 * abs(i_cell_per_unit - i_unit) / i_unit

* bias points at VDDA - 0.5 V
let v_source_drain = v(xunit.src)[1]
let source_drain_error_mv = 1000 * abs(v(xcell.src0)[1] - v_source_drain)
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src1)[1] - v_source_drain))
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src2)[1] - v_source_drain))
let source_drain_error_mv = max(source_drain_error_mv, 1000 * abs(v(xcell.src3)[1] - v_source_drain))
let tail_error_mv = 1000 * abs(v(xcell.tail)[1] - v(xunit.tail)[1])

print i_unit i_cell_per_unit z_lsb_mohm current_error_pct
print source_drain_error_mv tail_error_mv
.endc
.end
