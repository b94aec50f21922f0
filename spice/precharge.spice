* Read-bitline precharge

.subckt precharge BL PREB PREBF VDDS

* Leg 0, both modes
XP0 BL PREB VDDS VDDS sg13_lv_pmos w=0.15u l=0.13u   ; minimum, the only leg in low-power mode

* Fast-mode legs
XP1 BL PREBF VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u ng=2  ; two fingers, three legs with XP0 in fast mode

.ends precharge
