source_array cell currents at two output voltages
.include $ROOT/build/netlists/sizes.spice

* GATE LINES
* The source gate line comes from a diode of 64 unit devices without mismatch, as in the unit bench.
* VCAS and VSWH are the sizes file's levels. A level that every cell shares moves no cell against
* another, so the bench leaves the bias block out.
ibias 0 VBIAS {64*i_u}
xdiode VBIAS VBIAS 0 0 sg13_hv_nmos w={w_u} l={l_u} m=64 mm_ok=0
vcas VCAS 0 {vcas}

* TAIL LEVEL
* A switch finger at the unit current, its gate at VSWH and its drain at the output, sets the tail that
* each cell's switch pair would hold at that output. Every tail copies it through its own ammeter.
vswh VSWH 0 {vswh}
vout OUT 0 {vdd-0.5}
iswitch TAILREF 0 {i_u}
xswitch OUT VSWH TAILREF 0 sg13_hv_nmos w={w_sw} l={l_sw} mm_ok=0
ehold HOLD 0 TAILREF 0 1

* TAIL AMMETERS
vtail_xb0 HOLD xb0_tail 0
vtail_xb1 HOLD xb1_tail 0
vtail_xu1 HOLD xu1_tail 0
vtail_xu2 HOLD xu2_tail 0
vtail_xu3 HOLD xu3_tail 0
vtail_xu4 HOLD xu4_tail 0
vtail_xu5 HOLD xu5_tail 0
vtail_xu6 HOLD xu6_tail 0
vtail_xu7 HOLD xu7_tail 0
vtail_xu8 HOLD xu8_tail 0
vtail_xu9 HOLD xu9_tail 0
vtail_xu10 HOLD xu10_tail 0
vtail_xu11 HOLD xu11_tail 0
vtail_xu12 HOLD xu12_tail 0
vtail_xu13 HOLD xu13_tail 0
vtail_xu14 HOLD xu14_tail 0
vtail_xu15 HOLD xu15_tail 0
vtail_xu16 HOLD xu16_tail 0
vtail_xu17 HOLD xu17_tail 0
vtail_xu18 HOLD xu18_tail 0
vtail_xu19 HOLD xu19_tail 0
vtail_xu20 HOLD xu20_tail 0
vtail_xu21 HOLD xu21_tail 0
vtail_xu22 HOLD xu22_tail 0
vtail_xu23 HOLD xu23_tail 0
vtail_xu24 HOLD xu24_tail 0
vtail_xu25 HOLD xu25_tail 0
vtail_xu26 HOLD xu26_tail 0
vtail_xu27 HOLD xu27_tail 0
vtail_xu28 HOLD xu28_tail 0
vtail_xu29 HOLD xu29_tail 0
vtail_xu30 HOLD xu30_tail 0
vtail_xu31 HOLD xu31_tail 0
vtail_xu32 HOLD xu32_tail 0
vtail_xu33 HOLD xu33_tail 0
vtail_xu34 HOLD xu34_tail 0
vtail_xu35 HOLD xu35_tail 0
vtail_xu36 HOLD xu36_tail 0
vtail_xu37 HOLD xu37_tail 0
vtail_xu38 HOLD xu38_tail 0
vtail_xu39 HOLD xu39_tail 0
vtail_xu40 HOLD xu40_tail 0
vtail_xu41 HOLD xu41_tail 0
vtail_xu42 HOLD xu42_tail 0
vtail_xu43 HOLD xu43_tail 0
vtail_xu44 HOLD xu44_tail 0
vtail_xu45 HOLD xu45_tail 0
vtail_xu46 HOLD xu46_tail 0
vtail_xu47 HOLD xu47_tail 0
vtail_xu48 HOLD xu48_tail 0
vtail_xu49 HOLD xu49_tail 0
vtail_xu50 HOLD xu50_tail 0
vtail_xu51 HOLD xu51_tail 0
vtail_xu52 HOLD xu52_tail 0
vtail_xu53 HOLD xu53_tail 0
vtail_xu54 HOLD xu54_tail 0
vtail_xu55 HOLD xu55_tail 0
vtail_xu56 HOLD xu56_tail 0
vtail_xu57 HOLD xu57_tail 0
vtail_xu58 HOLD xu58_tail 0
vtail_xu59 HOLD xu59_tail 0
vtail_xu60 HOLD xu60_tail 0
vtail_xu61 HOLD xu61_tail 0
vtail_xu62 HOLD xu62_tail 0
vtail_xu63 HOLD xu63_tail 0

xdut xb0_tail xb1_tail xu1_tail xu2_tail xu3_tail xu4_tail xu5_tail xu6_tail
+ xu7_tail xu8_tail xu9_tail xu10_tail xu11_tail xu12_tail xu13_tail xu14_tail
+ xu15_tail xu16_tail xu17_tail xu18_tail xu19_tail xu20_tail xu21_tail xu22_tail
+ xu23_tail xu24_tail xu25_tail xu26_tail xu27_tail xu28_tail xu29_tail xu30_tail
+ xu31_tail xu32_tail xu33_tail xu34_tail xu35_tail xu36_tail xu37_tail xu38_tail
+ xu39_tail xu40_tail xu41_tail xu42_tail xu43_tail xu44_tail xu45_tail xu46_tail
+ xu47_tail xu48_tail xu49_tail xu50_tail xu51_tail xu52_tail xu53_tail xu54_tail
+ xu55_tail xu56_tail xu57_tail xu58_tail xu59_tail xu60_tail xu61_tail xu62_tail
+ xu63_tail
+ VBIAS VCAS 0 source_array

* SOLVER
* The extracted VSS mesh holds some 42,000 resistors. With KLU the sweep takes seconds, where Sparse 1.3
* took 13 minutes at tt on this machine and gave the same currents.
.option klu rshunt=1e12

* OUTPUT LEVELS
.csparam out_low={vdd-0.5}
.csparam out_high={vdd-0.25}

.control
set num_threads=1
let step = out_high - out_low
dc vout $&out_low $&out_high $&step

* the post script reads this file
set wr_vecnames
set wr_singlescale
wrdata array_currents.txt i(vtail_xb0) i(vtail_xb1) i(vtail_xu1) i(vtail_xu2) i(vtail_xu3) i(vtail_xu4) i(vtail_xu5) i(vtail_xu6)
+ i(vtail_xu7) i(vtail_xu8) i(vtail_xu9) i(vtail_xu10) i(vtail_xu11) i(vtail_xu12) i(vtail_xu13) i(vtail_xu14)
+ i(vtail_xu15) i(vtail_xu16) i(vtail_xu17) i(vtail_xu18) i(vtail_xu19) i(vtail_xu20) i(vtail_xu21) i(vtail_xu22)
+ i(vtail_xu23) i(vtail_xu24) i(vtail_xu25) i(vtail_xu26) i(vtail_xu27) i(vtail_xu28) i(vtail_xu29) i(vtail_xu30)
+ i(vtail_xu31) i(vtail_xu32) i(vtail_xu33) i(vtail_xu34) i(vtail_xu35) i(vtail_xu36) i(vtail_xu37) i(vtail_xu38)
+ i(vtail_xu39) i(vtail_xu40) i(vtail_xu41) i(vtail_xu42) i(vtail_xu43) i(vtail_xu44) i(vtail_xu45) i(vtail_xu46)
+ i(vtail_xu47) i(vtail_xu48) i(vtail_xu49) i(vtail_xu50) i(vtail_xu51) i(vtail_xu52) i(vtail_xu53) i(vtail_xu54)
+ i(vtail_xu55) i(vtail_xu56) i(vtail_xu57) i(vtail_xu58) i(vtail_xu59) i(vtail_xu60) i(vtail_xu61) i(vtail_xu62)
+ i(vtail_xu63)
.endc
.end
