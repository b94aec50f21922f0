* Write-bitline driver

.subckt write_driver DIN WCLK WBL VDD VSS

* Local clocks
XCKBN CKB WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKBP CKB WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCKN CK CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKP CK CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Master, open while WCLK is low
XM1N DIN CKB MA VSS sg13_lv_nmos w=0.3u l=0.13u
XM1P DIN CK MA VDD sg13_lv_pmos w=0.6u l=0.13u
XM2N MB MA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2P MB MA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XM3N MC MB VSS VSS sg13_lv_nmos w=0.15u l=0.26u    ; weak feedback, overwritten through XM1
XM3P MC MB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XM4N MC CK MA VSS sg13_lv_nmos w=0.15u l=0.13u
XM4P MC CKB MA VDD sg13_lv_pmos w=0.15u l=0.13u

* Slave, open while WCLK is high
XS1N MB CK SA VSS sg13_lv_nmos w=0.3u l=0.13u
XS1P MB CKB SA VDD sg13_lv_pmos w=0.6u l=0.13u
XS2N SB SA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2P SB SA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS3N SC SB VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XS3P SC SB VDD VDD sg13_lv_pmos w=0.15u l=0.26u
XS4N SC CKB SA VSS sg13_lv_nmos w=0.15u l=0.13u
XS4P SC CK SA VDD sg13_lv_pmos w=0.15u l=0.13u

* Bitline buffer
XB1N DRV SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P DRV SB VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2N WBL DRV VSS VSS sg13_lv_nmos w=1.5u l=0.13u   ; 16 cells and the wire settle well inside the write pulse
XB2P WBL DRV VDD VDD sg13_lv_pmos w=3u l=0.13u

.ends write_driver
