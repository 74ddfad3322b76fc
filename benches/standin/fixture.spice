* dac8 stand-in on its bench fixtures, at the tt supply
.param vdd=3.3
.temp 27
.include $ROOT/build/netlists/sizes.spice

* CELLS
* time_runs.sh sets CELLS to cells/, or to a folder of extracted netlists of the same cells.
.include $CELLS/unit_cell.spice
.include $CELLS/cell_2u.spice
.include $CELLS/cell_4u.spice
.include $CELLS/row_decoder.spice
.include $CELLS/column_decoder.spice
.include $CELLS/local_gate.spice
.include $CELLS/dummy_decoder.spice
.include $ROOT/benches/standin/converter.spice

* GATE LINE
* As in the unit bench, a diode of 64 unit devices fed with 64 I_u, with mm_ok = 0.
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS AND SUPPLY
vcas VCAS 0 {vcas}
vswh VSWH 0 {vswh}
vswl VSWL 0 {vswl}
vddd VDDD 0 {vdd}

* LOADS
* The fixture supply stands for the off-chip one at the VDDA voltage.
vload VLOAD 0 {vdd}
rloadp VLOAD IOUTP 250
rloadn VLOAD IOUTN 250

* CONVERTER
xdac IOUTP IOUTN D7 D6 D5 D4 D3 D2 D1 D0 CLK VBIAS VCAS VSWH VSWL VDDD 0 dac8_standin
