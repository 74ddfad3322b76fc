dac8 stand-in, static sweep of 71 codes at tt with mismatch, seed 1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.option seed=1
.include $ROOT/benches/standin/fixture.spice
.include $ROOT/benches/standin/static_codes.spice

* Every latch is transparent while CLK is low.
vclk CLK 0 0

.control
set num_threads=1

* A run may take KLU in place of Sparse 1.3 with -D use_klu, and a 1 Tohm shunt from every node
* to ground with -D use_rshunt. Without the shunt the sweep through the decoders fell back to a
* transient operating point at some codes, and once found the row decoder's matrix singular.
if $?use_klu
  option klu
end
if $?use_rshunt
  option rshunt=1e12
end

dc vindex 0 $&last_index 1

let code = v(CODE)
let ip = (v(VLOAD) - v(IOUTP)) / 250
let in = (v(VLOAD) - v(IOUTN)) / 250
let points = length(code)
let full_scale_max_ma = 1000 * maximum(ip + in)
let full_scale_min_ma = 1000 * minimum(ip + in)

* sanity against a line through the end codes, not the INL of the plan
let lsb = (ip[last_index] - ip[0]) / (code[last_index] - code[0])
let lsb_ua = 1e6 * lsb
let line_error_lsb = maximum(abs(ip - ip[0] - lsb * (code - code[0])) / lsb)
print points full_scale_max_ma full_scale_min_ma lsb_ua line_error_lsb
rusage all
.endc
.end
