* Write-wordline level shifter

.subckt wl_shifter SELB WWL VDD VPP VSS

* Core-domain select
XSELN SEL SELB VSS VSS sg13_lv_nmos w=1u l=0.13u
XSELP SEL SELB VDD VDD sg13_lv_pmos w=2u l=0.13u

* Shifter latch
XNA LATA SEL VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2   ; 3.4 times the PMOS hold current at sf_cold
XNB LATB SELB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XPA LATA LATB VPP VPP sg13_hv_pmos w=0.3u l=0.5u      ; weak and long so the pull-downs win
XPB LATB LATA VPP VPP sg13_hv_pmos w=0.3u l=0.5u

* Wordline driver
XDN WWL LATA VSS VSS sg13_hv_nmos w=1u l=0.45u
XDP WWL LATA VPP VPP sg13_hv_pmos w=2u l=0.4u         ; 16 write gates to VPP in about 0.5 ns

.ends wl_shifter
