* gc_array case, schematic names
.subckt gc_array RWLB0 WWL0 RBL0 RBL1 WBL0 WBL1 RREF RTBL RTWLB VDD VSS
XW_0_0 WBL0 WWL0 SN_0_0 VSS sg13_hv_nmos w=0.3u l=0.6u
XR_0_0 RBL0 SN_0_0 RWLB0 VSS sg13_lv_nmos w=0.15u l=1u
XC_0_0 SN_0_0 VSS cap_cmim w=1.8u l=1.8u
XW_0_1 WBL1 WWL0 SN_0_1 VSS sg13_hv_nmos w=0.3u l=0.6u
XR_0_1 RBL1 SN_0_1 RWLB0 VSS sg13_lv_nmos w=0.15u l=1u
XC_0_1 SN_0_1 VSS cap_cmim w=1.8u l=1.8u
XCREF RREF VSS cap_cmim w=22u l=22u
.ends gc_array
