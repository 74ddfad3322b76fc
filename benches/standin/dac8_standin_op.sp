dac8 stand-in, cold operating point at mid-scale and tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $ROOT/benches/standin/fixture.spice
.include $ROOT/benches/standin/static_codes.spice

* Every latch is transparent while CLK is low.
vclk CLK 0 0

.control
set num_threads=1

* A run may take KLU in place of Sparse 1.3 with -D use_klu, and a 1 Tohm shunt from every node
* to ground with -D use_rshunt.
if $?use_klu
  option klu
end
if $?use_rshunt
  option rshunt=1e12
end

* mid-scale, index 37 of the code table is code 128
alter vindex dc = 37
op

let code = v(CODE)
let ip = (v(VLOAD) - v(IOUTP)) / 250
let in = (v(VLOAD) - v(IOUTN)) / 250
let full_scale_ma = 1000 * (ip + in)
let code_from_output = 255 * ip / (ip + in)
print code full_scale_ma code_from_output
rusage all
.endc
.end
