unit_cell, cell_2u and cell_4u steering at 200 MHz
.include $ROOT/build/netlists/sizes.spice

* GATE LINE
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0

* BIAS BLOCK AND RAILS
* As in the unit bench, the block's own gate line ends on GATEREF. The three cells share one deck
* because the bias block and rail_decap, not the cells, set the run time, and a deck for each cell
* would pay for both again.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
iref 0 IREF {4*i_u}
xbias IREF GATEREF VCAS VSWH VSWL VDDA VDDD 0 0 bias
xdecap VSWH VSWL 0 rail_decap

* CLOCK AND DATA
* CLK rises at 2.5 ns and every 5 ns after. D toggles 0.3 ns after each rising edge,
* so every falling edge latches the opposite value of the one before. Each cell has a D
* source of its own, on the same pattern, so all three switch together.
vclk CLK 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
vd D 0 pulse(0 {vdd} 2.8n 50p 50p 4.95n 10n)
vd2 D2 0 pulse(0 {vdd} 2.8n 50p 50p 4.95n 10n)
vd4 D4 0 pulse(0 {vdd} 2.8n 50p 50p 4.95n 10n)

* OUTPUTS
voutp IOUTP 0 {vdd-0.5}
voutn IOUTN 0 {vdd-0.5}
voutp2 IOUTP2 0 {vdd-0.5}
voutn2 IOUTN2 0 {vdd-0.5}
voutp4 IOUTP4 0 {vdd-0.5}
voutn4 IOUTN4 0 {vdd-0.5}

xdut IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDD 0 unit_cell
xcell2 IOUTP2 IOUTN2 D2 CLK VBIAS VCAS VSWH VSWL VDDD 0 cell_2u
xcell4 IOUTP4 IOUTN4 D4 CLK VBIAS VCAS VSWH VSWL VDDD 0 cell_4u

.control
set num_threads=1
tran 5p 45n
linearize

* quiet rails, just before the first rising edge
let quiet = floor(2.4n/5p + 0.5)
let vswh_quiet = v(VSWH)[quiet]
let vswl_quiet = v(VSWL)[quiet]
print vswh_quiet vswl_quiet

* output currents and switch gates of each cell, unit_cell first
let ip1 = -i(voutp)
let in1 = -i(voutn)
let gp1 = v(xdut.gp)
let gn1 = v(xdut.gn)
let ip2 = -i(voutp2)
let in2 = -i(voutn2)
let gp2 = v(xcell2.gp)
let gn2 = v(xcell2.gn)
let ip3 = -i(voutp4)
let in3 = -i(voutn4)
let gp3 = v(xcell4.gp)
let gn3 = v(xcell4.gn)

let steer = vector(3)*0
let hold = vector(3)*0
let high = vector(3)*0
let low = vector(3)*0
let c = 1
while c <= 3
  let ip = ip{$&c}
  let in = in{$&c}
  let gp = gp{$&c}
  let gn = gn{$&c}
  let k = 1
  while k <= 8
    * odd falling edges latch D = 1, which steers the cell's current to its IOUTP
    let d_latched = k - 2*floor(k/2)

    * settled state, just before the next rising edge
    let n = floor((k*5n + 2.4n)/5p + 0.5)
    let wrong = d_latched*in[n] + (1 - d_latched)*ip[n]
    let steer[c-1] = max(steer[c-1], 100*abs(wrong)/(ip[n] + in[n]))
    let gate_high = d_latched*gp[n] + (1 - d_latched)*gn[n]
    let gate_low = d_latched*gn[n] + (1 - d_latched)*gp[n]
    let high[c-1] = max(high[c-1], 1000*abs(gate_high - vswh_quiet))
    let low[c-1] = max(low[c-1], 1000*abs(gate_low - vswl_quiet))

    * held state, after D has changed and just before the next falling edge
    let n = floor((k*5n + 4.9n)/5p + 0.5)
    let wrong = d_latched*in[n] + (1 - d_latched)*ip[n]
    let hold[c-1] = max(hold[c-1], 100*abs(wrong)/(ip[n] + in[n]))

    let k = k + 1
  end
  let c = c + 1
end

* bound 1 % of the cell's current, a hundredth of an LSB for unit_cell
let steer_error_pct = steer[0]
let cell2_steer_error_pct = steer[1]
let cell4_steer_error_pct = steer[2]
print steer_error_pct cell2_steer_error_pct cell4_steer_error_pct

* bound 1 % of the cell's current, the latch holds while CLK is high
let hold_error_pct = hold[0]
let cell2_hold_error_pct = hold[1]
let cell4_hold_error_pct = hold[2]
print hold_error_pct cell2_hold_error_pct cell4_hold_error_pct

* bound 50 mV against the quiet rail, the rail tolerance of the plan (R4)
let gate_high_error_mv = high[0]
let cell2_gate_high_error_mv = high[1]
let cell4_gate_high_error_mv = high[2]
print gate_high_error_mv cell2_gate_high_error_mv cell4_gate_high_error_mv

* bound 50 mV against the quiet rail, the rail tolerance of the plan (R4)
let gate_low_error_mv = low[0]
let cell2_gate_low_error_mv = low[1]
let cell4_gate_low_error_mv = low[2]
print gate_low_error_mv cell2_gate_low_error_mv cell4_gate_low_error_mv
.endc
.end
