* Preamp input pair, sizing line and devices agree
.subckt gmid_pair outp outn inp inn tail vss
* gmid preamp: id_fast=20u id_lp=5u gmid_fast=12 -> w=4.00u l=1u
XMINP outn inp tail vss sg13_lv_nmos w=4u l=1u
xminn outp inn tail vss sg13_lv_nmos
+ w=4.00u l=1.0u
.ends
