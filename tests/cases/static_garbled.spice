* dac8 in the form of Magic's flat extraction, cut off in the middle of a switch finger
.subckt dac8 D7 D6 D5 D4 D3 D2 D1 D0 CLK IOUTP IOUTN IREF VDDA VDDD VSS
X0 xb0_src0 VBIAS VSS VSS sg13_hv_nmos ad=0.799p pd=5.38u as=0.799p ps=5.38u w=2.35u l=5.435u pre_layout=0
X1 xb0_tail VCAS xb0_src0 VSS sg13_hv_nmos ad=0.799p pd=5.38u as=0.799p ps=5.38u w=2.35u l=0.45u pre_layout=0
X2 IOUTP xb0_gp xb0_tail VSS sg13_hv_nmos ad=0.799p pd=5.38u as=0.799p ps=5.38u w=2.35u l=0.45u pre_layout=0
X3 xb0_tail xb0_gn IOUT
