cim16 memory patterns, written and read back row by row
.include $ROOT/build/netlists/cim16_sizes.spice
.param t_read=0.7n

* SUPPLIES, DAC STAND-IN AND COMPUTE LINE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
viin IIN DAC 0
idac DAC 0 {code_low*i_u}
cdac IIN 0 1p
vcl HOLD 0 {vdd-cl_below_vdda}
vicl HOLD CL 0

* WRITES
* At the operating point every WL is high with D high, so the driver's NMOS holds BLB low and sets
* every latch to one. With every WL low the latches were undecided, and gmin and source stepping failed.
*
* Each pattern is then written row by row: D settles 0.2 ns before WL rises, WL stays high for 5 ns,
* and D holds 0.2 ns after WL falls. The walking one moves by two writes from the all-zero pattern.
* Rows with equal bits can't share a write: eight latches holding one pulled BLB down to 0.8 V against
* the driver, and BL then stayed high.
*
* | pattern        | writes                                         | from (ns) | to (ns) |
* | -------------- | ---------------------------------------------- | --------- | ------- |
* | all-zero       | rows 1 to 16 at 0                              | 0.3       | 101.4   |
* | walking one, k | row k - 1 at 0 (row 16 for k = 1), row k at 1  | 101.4     | 464.6   |
* | all-one        | rows 1 to 16 at 1                              | 464.6     | 565.7   |
* | checkerboard   | odd rows at 1, even rows at 0                  | 565.7     | 666.8   |
vd D 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 107n 0 107.1n {vdd} 124.1n {vdd} 124.2n 0 129.7n 0 129.8n {vdd}
+ 146.8n {vdd} 146.9n 0 152.4n 0 152.5n {vdd} 169.5n {vdd} 169.6n 0 175.1n 0 175.2n {vdd} 192.2n {vdd}
+ 192.3n 0 197.8n 0 197.9n {vdd} 214.9n {vdd} 215n 0 220.5n 0 220.6n {vdd} 237.6n {vdd} 237.7n 0 243.2n 0
+ 243.3n {vdd} 260.3n {vdd} 260.4n 0 265.9n 0 266n {vdd} 283n {vdd} 283.1n 0 288.6n 0 288.7n {vdd}
+ 305.7n {vdd} 305.8n 0 311.3n 0 311.4n {vdd} 328.4n {vdd} 328.5n 0 334n 0 334.1n {vdd} 351.1n {vdd}
+ 351.2n 0 356.7n 0 356.8n {vdd} 373.8n {vdd} 373.9n 0 379.4n 0 379.5n {vdd} 396.5n {vdd} 396.6n 0 402.1n 0
+ 402.2n {vdd} 419.2n {vdd} 419.3n 0 424.8n 0 424.9n {vdd} 441.9n {vdd} 442n 0 447.5n 0 447.6n {vdd}
+ 571.3n {vdd} 571.4n 0 576.9n 0 577n {vdd} 582.5n {vdd} 582.6n 0 588.1n 0 588.2n {vdd} 593.7n {vdd}
+ 593.8n 0 599.3n 0 599.4n {vdd} 604.9n {vdd} 605n 0 610.5n 0 610.6n {vdd} 616.1n {vdd} 616.2n 0 621.7n 0
+ 621.8n {vdd} 627.3n {vdd} 627.4n 0 632.9n 0 633n {vdd} 638.5n {vdd} 638.6n 0 644.1n 0 644.2n {vdd}
+ 649.7n {vdd} 649.8n 0)
vwl1 WL1 0 pwl(0 {vdd} 0.1n 0 0.6n 0 0.7n {vdd} 5.7n {vdd} 5.8n 0 107.3n 0 107.4n {vdd} 112.4n {vdd}
+ 112.5n 0 124.4n 0 124.5n {vdd} 129.5n {vdd} 129.6n 0 464.9n 0 465n {vdd} 470n {vdd} 470.1n 0 566n 0
+ 566.1n {vdd} 571.1n {vdd} 571.2n 0)
vwl2 WL2 0 pwl(0 {vdd} 0.1n 0 6.2n 0 6.3n {vdd} 11.3n {vdd} 11.4n 0 130n 0 130.1n {vdd} 135.1n {vdd}
+ 135.2n 0 147.1n 0 147.2n {vdd} 152.2n {vdd} 152.3n 0 470.5n 0 470.6n {vdd} 475.6n {vdd} 475.7n 0 571.6n 0
+ 571.7n {vdd} 576.7n {vdd} 576.8n 0)
vwl3 WL3 0 pwl(0 {vdd} 0.1n 0 11.8n 0 11.9n {vdd} 16.9n {vdd} 17n 0 152.7n 0 152.8n {vdd} 157.8n {vdd}
+ 157.9n 0 169.8n 0 169.9n {vdd} 174.9n {vdd} 175n 0 476.1n 0 476.2n {vdd} 481.2n {vdd} 481.3n 0 577.2n 0
+ 577.3n {vdd} 582.3n {vdd} 582.4n 0)
vwl4 WL4 0 pwl(0 {vdd} 0.1n 0 17.4n 0 17.5n {vdd} 22.5n {vdd} 22.6n 0 175.4n 0 175.5n {vdd} 180.5n {vdd}
+ 180.6n 0 192.5n 0 192.6n {vdd} 197.6n {vdd} 197.7n 0 481.7n 0 481.8n {vdd} 486.8n {vdd} 486.9n 0 582.8n 0
+ 582.9n {vdd} 587.9n {vdd} 588n 0)
vwl5 WL5 0 pwl(0 {vdd} 0.1n 0 23n 0 23.1n {vdd} 28.1n {vdd} 28.2n 0 198.1n 0 198.2n {vdd} 203.2n {vdd}
+ 203.3n 0 215.2n 0 215.3n {vdd} 220.3n {vdd} 220.4n 0 487.3n 0 487.4n {vdd} 492.4n {vdd} 492.5n 0 588.4n 0
+ 588.5n {vdd} 593.5n {vdd} 593.6n 0)
vwl6 WL6 0 pwl(0 {vdd} 0.1n 0 28.6n 0 28.7n {vdd} 33.7n {vdd} 33.8n 0 220.8n 0 220.9n {vdd} 225.9n {vdd}
+ 226n 0 237.9n 0 238n {vdd} 243n {vdd} 243.1n 0 492.9n 0 493n {vdd} 498n {vdd} 498.1n 0 594n 0 594.1n {vdd}
+ 599.1n {vdd} 599.2n 0)
vwl7 WL7 0 pwl(0 {vdd} 0.1n 0 34.2n 0 34.3n {vdd} 39.3n {vdd} 39.4n 0 243.5n 0 243.6n {vdd} 248.6n {vdd}
+ 248.7n 0 260.6n 0 260.7n {vdd} 265.7n {vdd} 265.8n 0 498.5n 0 498.6n {vdd} 503.6n {vdd} 503.7n 0 599.6n 0
+ 599.7n {vdd} 604.7n {vdd} 604.8n 0)
vwl8 WL8 0 pwl(0 {vdd} 0.1n 0 39.8n 0 39.9n {vdd} 44.9n {vdd} 45n 0 266.2n 0 266.3n {vdd} 271.3n {vdd}
+ 271.4n 0 283.3n 0 283.4n {vdd} 288.4n {vdd} 288.5n 0 504.1n 0 504.2n {vdd} 509.2n {vdd} 509.3n 0 605.2n 0
+ 605.3n {vdd} 610.3n {vdd} 610.4n 0)
vwl9 WL9 0 pwl(0 {vdd} 0.1n 0 45.4n 0 45.5n {vdd} 50.5n {vdd} 50.6n 0 288.9n 0 289n {vdd} 294n {vdd}
+ 294.1n 0 306n 0 306.1n {vdd} 311.1n {vdd} 311.2n 0 509.7n 0 509.8n {vdd} 514.8n {vdd} 514.9n 0 610.8n 0
+ 610.9n {vdd} 615.9n {vdd} 616n 0)
vwl10 WL10 0 pwl(0 {vdd} 0.1n 0 51n 0 51.1n {vdd} 56.1n {vdd} 56.2n 0 311.6n 0 311.7n {vdd} 316.7n {vdd}
+ 316.8n 0 328.7n 0 328.8n {vdd} 333.8n {vdd} 333.9n 0 515.3n 0 515.4n {vdd} 520.4n {vdd} 520.5n 0 616.4n 0
+ 616.5n {vdd} 621.5n {vdd} 621.6n 0)
vwl11 WL11 0 pwl(0 {vdd} 0.1n 0 56.6n 0 56.7n {vdd} 61.7n {vdd} 61.8n 0 334.3n 0 334.4n {vdd} 339.4n {vdd}
+ 339.5n 0 351.4n 0 351.5n {vdd} 356.5n {vdd} 356.6n 0 520.9n 0 521n {vdd} 526n {vdd} 526.1n 0 622n 0
+ 622.1n {vdd} 627.1n {vdd} 627.2n 0)
vwl12 WL12 0 pwl(0 {vdd} 0.1n 0 62.2n 0 62.3n {vdd} 67.3n {vdd} 67.4n 0 357n 0 357.1n {vdd} 362.1n {vdd}
+ 362.2n 0 374.1n 0 374.2n {vdd} 379.2n {vdd} 379.3n 0 526.5n 0 526.6n {vdd} 531.6n {vdd} 531.7n 0 627.6n 0
+ 627.7n {vdd} 632.7n {vdd} 632.8n 0)
vwl13 WL13 0 pwl(0 {vdd} 0.1n 0 67.8n 0 67.9n {vdd} 72.9n {vdd} 73n 0 379.7n 0 379.8n {vdd} 384.8n {vdd}
+ 384.9n 0 396.8n 0 396.9n {vdd} 401.9n {vdd} 402n 0 532.1n 0 532.2n {vdd} 537.2n {vdd} 537.3n 0 633.2n 0
+ 633.3n {vdd} 638.3n {vdd} 638.4n 0)
vwl14 WL14 0 pwl(0 {vdd} 0.1n 0 73.4n 0 73.5n {vdd} 78.5n {vdd} 78.6n 0 402.4n 0 402.5n {vdd} 407.5n {vdd}
+ 407.6n 0 419.5n 0 419.6n {vdd} 424.6n {vdd} 424.7n 0 537.7n 0 537.8n {vdd} 542.8n {vdd} 542.9n 0 638.8n 0
+ 638.9n {vdd} 643.9n {vdd} 644n 0)
vwl15 WL15 0 pwl(0 {vdd} 0.1n 0 79n 0 79.1n {vdd} 84.1n {vdd} 84.2n 0 425.1n 0 425.2n {vdd} 430.2n {vdd}
+ 430.3n 0 442.2n 0 442.3n {vdd} 447.3n {vdd} 447.4n 0 543.3n 0 543.4n {vdd} 548.4n {vdd} 548.5n 0 644.4n 0
+ 644.5n {vdd} 649.5n {vdd} 649.6n 0)
vwl16 WL16 0 pwl(0 {vdd} 0.1n 0 84.6n 0 84.7n {vdd} 89.7n {vdd} 89.8n 0 101.7n 0 101.8n {vdd} 106.8n {vdd}
+ 106.9n 0 447.8n 0 447.9n {vdd} 452.9n {vdd} 453n 0 548.9n 0 549n {vdd} 554n {vdd} 554.1n 0 650n 0
+ 650.1n {vdd} 655.1n {vdd} 655.2n 0)

* READS
* After each pattern's writes, x of each row in turn is high for one read. Row k's x is the strobe
* delayed by k - 1 reads, so that each of its edges falls on an edge of the next row's.
.subckt strobe X delay=0
vx X 0 pwl(0 0 89.9n 0 90n {vdd} 90.6n {vdd} 90.7n 0 112.6n 0 112.7n {vdd} 113.3n {vdd} 113.4n 0
+ 135.3n 0 135.4n {vdd} 136n {vdd} 136.1n 0 158n 0 158.1n {vdd} 158.7n {vdd} 158.8n 0 180.7n 0 180.8n {vdd}
+ 181.4n {vdd} 181.5n 0 203.4n 0 203.5n {vdd} 204.1n {vdd} 204.2n 0 226.1n 0 226.2n {vdd} 226.8n {vdd}
+ 226.9n 0 248.8n 0 248.9n {vdd} 249.5n {vdd} 249.6n 0 271.5n 0 271.6n {vdd} 272.2n {vdd} 272.3n 0 294.2n 0
+ 294.3n {vdd} 294.9n {vdd} 295n 0 316.9n 0 317n {vdd} 317.6n {vdd} 317.7n 0 339.6n 0 339.7n {vdd}
+ 340.3n {vdd} 340.4n 0 362.3n 0 362.4n {vdd} 363n {vdd} 363.1n 0 385n 0 385.1n {vdd} 385.7n {vdd} 385.8n 0
+ 407.7n 0 407.8n {vdd} 408.4n {vdd} 408.5n 0 430.4n 0 430.5n {vdd} 431.1n {vdd} 431.2n 0 453.1n 0
+ 453.2n {vdd} 453.8n {vdd} 453.9n 0 554.2n 0 554.3n {vdd} 554.9n {vdd} 555n 0 655.3n 0 655.4n {vdd}
+ 656n {vdd} 656.1n 0) td={delay}
.ends strobe
xstrobe1 X1 strobe delay={0*t_read}
xstrobe2 X2 strobe delay={1*t_read}
xstrobe3 X3 strobe delay={2*t_read}
xstrobe4 X4 strobe delay={3*t_read}
xstrobe5 X5 strobe delay={4*t_read}
xstrobe6 X6 strobe delay={5*t_read}
xstrobe7 X7 strobe delay={6*t_read}
xstrobe8 X8 strobe delay={7*t_read}
xstrobe9 X9 strobe delay={8*t_read}
xstrobe10 X10 strobe delay={9*t_read}
xstrobe11 X11 strobe delay={10*t_read}
xstrobe12 X12 strobe delay={11*t_read}
xstrobe13 X13 strobe delay={12*t_read}
xstrobe14 X14 strobe delay={13*t_read}
xstrobe15 X15 strobe delay={14*t_read}
xstrobe16 X16 strobe delay={15*t_read}

xdut IIN CL D
+ X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15 X16
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16
+ VDDA VDDD 0 cim16

* Trapezoidal integration rang on the CL fixture's current and cut the least read margin from 37 % to 7 %.
.option method=gear

.control
set num_threads=1
tran 1n 666.8n

* D, WL and x as bits, one above 0.9 VDDD, and WL and x as masks of the rows
let high = 0.9 * v(VDDD)
let d = v(D) gt high
let wl = 0 * time
let x = 0 * time
let weight = 1
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let wl = wl + weight * (v(WL$row) gt high)
  let x = x + weight * (v(X$row) gt high)
  let weight = 2 * weight
end
let i_cl = i(vicl)
let i_fixture = i(viin)
set wr_vecnames
set wr_singlescale
wrdata pattern_reads.txt i_cl i_fixture d wl x
.endc
.end
