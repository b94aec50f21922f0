* gc_array case, garbled
.subckt gc_array RBL0 VSS
XC_0_0 SN_0_0 VSS capcmim w=1.8u l=1.8u
.ends gc_array
