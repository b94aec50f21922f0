* Preamp input pair without a sizing line
.subckt gmid_pair outp outn inp inn tail vss
XMINP outn inp tail vss sg13_lv_nmos w=4u l=1u
XMINN outp inn tail vss sg13_lv_nmos w=4u l=1u
.ends
