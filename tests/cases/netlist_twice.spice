* gc_array case, one storage node with two capacitors
.subckt gc_array RBL0 VSS
X1 sn_0_0 VSS cap_cmim l=1.8u w=1.8u
X2 sn_0_0 VSS cap_cmim l=1.8u w=1.8u
.ends gc_array
