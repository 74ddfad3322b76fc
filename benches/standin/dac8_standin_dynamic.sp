dac8 stand-in, 64-sample record at 200 MS/s and tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $ROOT/benches/standin/fixture.spice
.include $ROOT/benches/standin/dynamic_record.spice

* CLK rises at 2.5 ns and every 5 ns after, and the cells take each sample as it falls.
vclk CLK 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)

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

* Without a maximum step ngspice takes the 5 ps print step as its limit, as in the switching bench.
* The default 50 ps lets it step by truncation error. A run may set it with -D max_step=5p.
if $?max_step = 0
  set max_step = 50p
end
save v(IOUTP) v(IOUTN) v(CODE) v(VLOAD)
tran 5p 320n 0 $max_step
linearize v(IOUTP) v(IOUTN) v(CODE) v(VLOAD)
let ip = (v(VLOAD) - v(IOUTP)) / 250
let in = (v(VLOAD) - v(IOUTN)) / 250

* settled output just before each falling edge against the code it took
let worst_sample_error_lsb = 0
let k = 1
while k < samples
  let n_code = floor((k*5n + 1n)/5p + 0.5)
  let n_out = floor((k*5n + 4.9n)/5p + 0.5)
  let lsb = (ip[n_out] + in[n_out]) / 255
  let error = abs(ip[n_out]/lsb - v(CODE)[n_code])
  let worst_sample_error_lsb = max(worst_sample_error_lsb, error)
  let k = k + 1
end
print worst_sample_error_lsb
rusage all
.endc
.end
