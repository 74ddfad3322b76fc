cim_row current at the I_col of the lowest code, on a foot without mismatch
.include $ROOT/build/netlists/cim16_sizes.spice

* FOOT
* Sixteen row-source devices, four in series by four in parallel, as in cim16. mm_ok = 0 keeps their
* mismatch out, so the spread is the row's alone.
icol 0 VG {i_col_low}
xfoot1 VG VG F1 0 sg13_hv_nmos w={w_source} l={l_source} m=4 mm_ok=0
xfoot2 F1 VG F2 0 sg13_hv_nmos w={w_source} l={l_source} m=4 mm_ok=0
xfoot3 F2 VG F3 0 sg13_hv_nmos w={w_source} l={l_source} m=4 mm_ok=0
xfoot4 F3 VG 0 0 sg13_hv_nmos w={w_source} l={l_source} m=4 mm_ok=0

* SUPPLIES, INPUTS AND COMPUTE LINE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vx X 0 {vdd}
vwl WL 0 {vdd}
vbl BL 0 {vdd}
vblb BLB 0 0
vcl CL 0 {vdd-cl_below_vdda}

xdut CL X WL BL BLB VG VDDA VDDD 0 cim_row

* WEIGHT
* WL is high with BL at VDDD and BLB low, so the operating point writes a one. A nodeset with WL low
* left the latch at zero in samples at ss and -40 C and at ff, 85 C and 3.0 V, and a latch at zero
* carries no row current.

.control
set num_threads=1
op
let i_row = -i(vcl)
let latch_q_v = v(xdut.q)
print i_row latch_q_v
.endc
.end
