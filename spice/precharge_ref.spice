* Reference-line precharge

* RREF gets 40 precharge blocks' worth of legs, drawn as the fingers of one
* transistor a gate line. spice/gc_array.tcl counts the blocks that restore
* RREF as fast as a bitline (28 on the extracted array), and spice/mesogc.tcl
* stops if that count passes 40.

.subckt precharge_ref BL PREB PREBF VDDS
XP0 BL PREB VDDS VDDS sg13_lv_pmos w=6u l=0.13u ng=40    ; 40 leg-0 fingers, both modes
XP1 BL PREBF VDDS VDDS sg13_lv_pmos w=12u l=0.13u ng=80  ; 80 fast-mode fingers, as XP1 of 40 blocks
.ends precharge_ref
