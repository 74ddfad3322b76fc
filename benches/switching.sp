unit_cell steering at 200 MHz
.include $ROOT/build/netlists/sizes.spice

* GATE LINE
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS BLOCK AND RAILS
* As in the unit bench, the block's own gate line ends on GATEREF.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
iref 0 IREF {4*i_u}
xbias IREF GATEREF VCAS VSWH VSWL VDDA VDDD 0 bias
xdecap VSWH VSWL 0 rail_decap

* CLOCK AND DATA
* CLK rises at 2.5 ns and every 5 ns after. D toggles 0.3 ns after each rising edge,
* so every falling edge latches the opposite value of the one before.
vclk CLK 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vd D 0 pulse(0 {vdd} 2.8n 50p 50p 4.95n 10n)

* OUTPUTS
voutp IOUTP 0 {vdd-0.5}
voutn IOUTN 0 {vdd-0.5}

xdut IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell

.control
set num_threads=1
tran 5p 45n
linearize
let ip = -i(voutp)
let in = -i(voutn)

* quiet rails, just before the first rising edge
let quiet = floor(2.4n/5p + 0.5)
let vswh_quiet = v(VSWH)[quiet]
let vswl_quiet = v(VSWL)[quiet]
print vswh_quiet vswl_quiet

let steer_error_pct = 0
let hold_error_pct = 0
let gate_high_error_mv = 0
let gate_low_error_mv = 0
let k = 1
while k <= 8
  * odd falling edges latch D = 1, which steers I_u to IOUTP
  let d_latched = k - 2*floor(k/2)

  * settled state, just before the next rising edge
  let n = floor((k*5n + 2.4n)/5p + 0.5)
  let wrong = d_latched*in[n] + (1 - d_latched)*ip[n]
  let steer_error_pct = max(steer_error_pct, 100*abs(wrong)/(ip[n] + in[n]))
  let gate_high = d_latched*v(xdut.gp)[n] + (1 - d_latched)*v(xdut.gn)[n]
  let gate_low = d_latched*v(xdut.gn)[n] + (1 - d_latched)*v(xdut.gp)[n]
  let gate_high_error_mv = max(gate_high_error_mv, 1000*abs(gate_high - vswh_quiet))
  let gate_low_error_mv = max(gate_low_error_mv, 1000*abs(gate_low - vswl_quiet))

  * held state, after D has changed and just before the next falling edge
  let n = floor((k*5n + 4.9n)/5p + 0.5)
  let wrong = d_latched*in[n] + (1 - d_latched)*ip[n]
  let hold_error_pct = max(hold_error_pct, 100*abs(wrong)/(ip[n] + in[n]))

  let k = k + 1
end

* bound 1 % of I_u, a hundredth of an LSB
print steer_error_pct
* bound 1 % of I_u, the latch holds while CLK is high
print hold_error_pct
* bound 50 mV against the quiet rail, the rail tolerance of the plan (R4)
print gate_high_error_mv
* bound 50 mV against the quiet rail, the rail tolerance of the plan (R4)
print gate_low_error_mv
.endc
.end
