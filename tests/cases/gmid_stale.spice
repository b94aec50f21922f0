* Preamp input pair, devices follow a sizing line the tables no longer give
.subckt gmid_pair outp outn inp inn tail vss
* gmid preamp: id_fast=20u id_lp=5u gmid_fast=12 -> w=3.5u l=1u
XMINP outn inp tail vss sg13_lv_nmos w=3.5u l=1u
XMINN outp inn tail vss sg13_lv_nmos w=3.5u l=1u
.ends
