* Write-bitline driver

.subckt write_driver DIN WCLK WBL VDD VSS

* Local clocks
XCKBN CKB WCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKBP CKB WCLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCKN CK CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCKP CK CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Hold delay on the data
* WCLK reaches this register about 0.5 ns after CLK at slow_cold, later than
* the 0.3 ns after which DIN may change, so the data is delayed by four weak
* inverters (about 0.4 ns at tt) to keep the old value in the master.
XH1N DH1 DIN VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XH1P DH1 DIN VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XH2N DH2 DH1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XH2P DH2 DH1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XH3N DH3 DH2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XH3P DH3 DH2 VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XH4N DH4 DH3 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XH4P DH4 DH3 VDD VDD sg13_lv_pmos w=0.15u l=0.3u

* Master, open while WCLK is low
XM1N DH4 CKB MA VSS sg13_lv_nmos w=0.3u l=0.13u
XM1P DH4 CK MA VDD sg13_lv_pmos w=0.6u l=0.13u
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
