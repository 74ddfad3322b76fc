cim16 with every weight one: levels of x at the lowest and highest codes, input window, overhead, settling
.include $ROOT/build/netlists/cim16_sizes.spice
.csparam code_low={code_low} code_high={code_high}
.param t_write=0.1n t_step=1n t_edge=100p

* SUPPLIES
* VDDA has a 0 V source of its own, so that vidda reads the pin current alone (R18).
vdda SUPPLY 0 {vdd}
vidda SUPPLY VDDA 0
vddd VDDD 0 {vdd}

* DAC STAND-IN
* The fixture sinks code I_u from IIN through the ammeter viin, the code being the voltage on CODE.
* The capacitor stands for the DAC's output, 1 pF as in the study of the loop.
vcode CODE 0 {code_low}
viin IIN DAC 0
gdac DAC 0 CODE 0 {i_u}
cdac IIN 0 1p

* COMPUTE LINE
vcl HOLD 0 {vdd-cl_below_vdda}
vicl HOLD CL 0

* WEIGHTS
* Each sweep and the transient start with a write of one into every latch, WL high with D high: the
* levels at STEP = -1, the window at the code under code_low, the transient until t_write. We tried
* nodesets with WL low first, but the first Newton solve of this deck fails, and the gmin stepping that
* follows dropped them, so that every latch settled at zero.
vd D 0 {vdd}
vwrite WRITE 0 dc 0 pwl(0 {vdd} {t_write} {vdd} {t_write+t_edge} 0)
bwl WL 0 V = (v(STEP) < -0.5 || v(CODE) < {code_low-0.5}) ? {vdd} : v(WRITE)

* INPUTS
* Row k's x is high while STEP is k or more and XALL is high. The DC sweeps hold XALL high and step STEP;
* the transient holds STEP at 16 and raises XALL, which starts low.
vstep STEP 0 16
vxall XALL 0 dc {vdd} pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
bx1 X1 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 0, 1), 0))
bx2 X2 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 1, 1), 0))
bx3 X3 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 2, 1), 0))
bx4 X4 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 3, 1), 0))
bx5 X5 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 4, 1), 0))
bx6 X6 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 5, 1), 0))
bx7 X7 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 6, 1), 0))
bx8 X8 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 7, 1), 0))
bx9 X9 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 8, 1), 0))
bx10 X10 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 9, 1), 0))
bx11 X11 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 10, 1), 0))
bx12 X12 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 11, 1), 0))
bx13 X13 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 12, 1), 0))
bx14 X14 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 13, 1), 0))
bx15 X15 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 14, 1), 0))
bx16 X16 0 V = min(v(XALL), {vdd} * max(min(v(STEP) - 15, 1), 0))

xdut IIN CL D
+ X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 X16
+ WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL
+ VDDA VDDD 0 cim16

* The study saw trapezoidal integration ring on the current of the CL fixture, so the transient uses Gear.
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* levels of no row to all rows at both codes
let code_span = code_high - code_low
dc vstep -1 16 1 vcode $&code_low $&code_high $&code_span
let code = v(CODE)
let i_cl = i(vicl)
let i_in = i(viin)
wrdata column_levels.txt code i_cl i_in

* input window and overhead with all rows on, at every code
let code_write = code_low - 1
dc vcode $&code_write $&code_high 1
let v_in = v(IIN)
let v_vdda = v(VDDA)
let i_in = i(viin)
let i_vdda = i(vidda)
wrdata column_window.txt v_in v_vdda i_in i_vdda

* x from no row to all rows at the lowest code
alter vcode dc=$&code_low
tran 10p 4n 0 10p
let x = v(XALL)
let i_cl = i(vicl)
wrdata column_settle.txt x i_cl
.endc
.end
