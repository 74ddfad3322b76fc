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
vwl WL 0 0
vbl BL 0 {vdd}
vblb BLB 0 0
vcl CL 0 {vdd-cl_below_vdda}

xdut CL X WL BL BLB VG VDDA VDDD 0 cim_row

* WEIGHT
* WL stays low and the nodeset starts the latch at one. A latch that fell to zero would carry no row
* current, and its sample would throw the spread far past the bound.
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
op
let i_row = -i(vcl)
let latch_q_v = v(xdut.q)
print i_row latch_q_v
.endc
.end
