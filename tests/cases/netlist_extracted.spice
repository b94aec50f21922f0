* gc_array case, numbered as an extraction numbers it
.subckt bias VBN VDDS VSS
XCVBN VBN VSS cap_cmim w=30u l=30u
.ends bias
.subckt gc_array RWLB0 WWL0 RBL0 RBL1 WBL0 WBL1 RREF RTBL RTWLB VDD VSS
X0 sn_0_1 WWL0 WBL1 VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.6u
X4 sn_0_1 VSS cap_cmim l=1.8u
+ w=1.8u
X7 VSS VSS cap_cmim l=1.8u w=1.8u
X9 RWLB0 sn_0_0 RBL0 VSS sg13_lv_nmos w=0.15u l=1u
X12 sn_0_0 VSS cap_cmim l=1.8u w=1.8u
X13 RREF VSS cap_cmim l=22u w=22u
Cw36 RBL0 sn_0_0 9.426e-17
.ends gc_array
