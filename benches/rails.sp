a 0 to 255 step on the switch rails at 200 MHz, ss and 3.0 V
.include $ROOT/build/netlists/sizes.spice
.csparam i_target={i_u}

* SUPPLIES AND REFERENCE
* The cells have a VDDD source of their own, so that vddd reads the bias block alone.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vcells VDDC 0 {vdd}
iref 0 IREF {4*i_u}

* BIAS BLOCK AND DECOUPLING
* vhigh and vlow carry the switch array's current on each rail.
xbias IREF VBIAS VCAS VSWH VSWL VDDA VDDD 0 0 bias
xdecap VSWH VSWL 0 rail_decap
vhigh VSWH SWH 0
vlow VSWL SWL 0

* CLOCK AND DATA
* CLK rises at 0.5 ns and falls at 3 ns. D steps from 0 to 1 at 0.8 ns, every cell switches at
* the falling edge at 3 ns, and the rails are judged at the next falling edge at 8 ns.
vclk CLK 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
vd D 0 pwl(0 0 0.8n 0 0.85n {vdd})

* OUTPUTS
voutp IOUTP 0 {vdd-0.5}
voutn IOUTN 0 {vdd-0.5}

* SWITCH ARRAY
* 63 unary cells, the cell of 2 units and the cell of 1 unit
x0 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x1 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x2 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x3 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x4 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x5 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x6 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x7 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x8 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x9 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x10 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x11 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x12 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x13 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x14 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x15 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x16 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x17 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x18 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x19 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x20 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x21 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x22 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x23 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x24 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x25 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x26 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x27 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x28 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x29 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x30 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x31 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x32 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x33 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x34 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x35 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x36 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x37 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x38 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x39 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x40 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x41 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x42 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x43 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x44 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x45 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x46 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x47 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x48 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x49 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x50 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x51 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x52 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x53 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x54 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x55 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x56 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x57 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x58 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x59 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x60 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x61 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x62 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_4u
x63 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 cell_2u
x64 IOUTP IOUTN D CLK VBIAS VCAS SWH SWL VDDC 0 unit_cell

.control
set num_threads=1
tran 5p 8.2n
linearize
let quiet = floor(2.9n/5p + 0.5)
let edge = floor(8n/5p + 0.5)
let high = v(SWH)
let low = v(SWL)
let vswh_quiet = high[quiet]
let vswl_quiet = low[quiet]

* bound 50 mV at the next falling edge, the rail tolerance of the plan (R4)
let vswh_error_mv = 1000*abs(high[edge] - vswh_quiet)
let vswl_error_mv = 1000*abs(low[edge] - vswl_quiet)
print vswh_quiet vswl_quiet vswh_error_mv vswl_error_mv

* the step itself, IOUTP from before the switching edge to the next falling edge against 255 I_u
let ioutp = -i(voutp)
let ioutp_before_ua = 1e6*ioutp[quiet]
let ioutp_after_ua = 1e6*ioutp[edge]
let step_current_error_pct = 100*abs(ioutp[edge] - ioutp[quiet] - 255*i_target)/(255*i_target)
print ioutp_before_ua ioutp_after_ua step_current_error_pct

* largest excursion of each rail after the switching edge
let vswh_peak_mv = 1000*(vswh_quiet - vecmin(high))
let vswl_peak_mv = 1000*(vecmax(low) - vswl_quiet)
print vswh_peak_mv vswl_peak_mv

* charge of the step on each rail, and the currents over the period after it
meas tran array_high avg i(vhigh) from=3n to=8n
meas tran array_low avg i(vlow) from=3n to=8n
meas tran bias_vddd avg i(vddd) from=3n to=8n
meas tran quiet_vddd avg i(vddd) from=2n to=2.9n
meas tran cells_vddd avg i(vcells) from=3n to=8n
let driver_vswh_ua = 1e6*array_high
let driver_vswl_ua = -1e6*array_low
let step_high_pc = driver_vswh_ua*5e-3
let step_low_pc = driver_vswl_ua*5e-3
let follower_ua = -1e6*bias_vddd
let follower_quiet_ua = -1e6*quiet_vddd
let latch_ua = -1e6*cells_vddd
print step_high_pc step_low_pc driver_vswh_ua driver_vswl_ua follower_ua follower_quiet_ua latch_ua
.endc
.end
