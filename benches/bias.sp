bias block with the rail decoupling and a unit cell
.include $ROOT/build/netlists/sizes.spice

* SUPPLIES AND REFERENCE
* The unit cell has a VDDD source of its own, so that vddd reads the bias block alone.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vcell VDDC 0 {vdd}
iref 0 IREF {4*i_u}

* BIAS BLOCK AND DECOUPLING
xbias IREF VBIAS VCAS VSWH VSWL VDDA VDDD 0 0 bias
xdecap VSWH VSWL 0 rail_decap

* UNIT SOURCE ON THE GATE LINE
vd D 0 {vdd}
vclk CLK 0 0
voutp IOUTP 0 {vdd-0.5}
voutn IOUTN 0 {vdd}
xunit IOUTP IOUTN D CLK VBIAS VCAS VSWH VSWL VDDC 0 unit_cell

* DIODE OF 4 UNIT DEVICES AT 4 I_U
iplain 0 PLAIN {4*i_u}
xplain PLAIN PLAIN 0 0 sg13_hv_nmos w={w_u} l={l_u} m=4 mm_ok=0

* DECOUPLING ALONE
* Two more rail_decap copies sit on bench copies of the rails. Each has 1 V of AC on one rail.
ehigh HIGH 0 VSWH 0 1
elow LOW 0 VSWL 0 1
vachigh HIGHAC HIGH dc 0 ac 1
vaclow LOWAC LOW dc 0 ac 1
xdecaphigh HIGHAC LOW 0 rail_decap
xdecaplow HIGH LOWAC 0 rail_decap

.control
set num_threads=1
op
let vbias = v(VBIAS)
let vcas = v(VCAS)
let vswh = v(VSWH)
let vswl = v(VSWL)
let iref_v = v(IREF)
let i_unit = -i(voutp)
let i_vdda = -i(vdda)
let i_vddd = -i(vddd)
let vbias_plain = v(PLAIN)
print vbias vcas vswh vswl iref_v i_unit i_vdda i_vddd vbias_plain

* branch currents, which bias_post.py sums from the devices of xbias
show all : ids

ac lin 1 1meg 1meg
let decap_vswh_pf = abs(imag(i(vachigh))) / (2*pi*1e6) * 1e12
let decap_vswl_pf = abs(imag(i(vaclow))) / (2*pi*1e6) * 1e12
print decap_vswh_pf decap_vswl_pf
.endc
.end
