* Sense bias reference

.subckt bias VBN VDDS VSS

* Mirror the core current
XMP1 pgate pgate VDDS VDDS sg13_lv_pmos w=16u l=2u   ; long for mirror accuracy across VDDS
XMP2 ref pgate VDDS VDDS sg13_lv_pmos w=16u l=2u
XMP3 VBN pgate VDDS VDDS sg13_lv_pmos w=16u l=2u

* Set the current to VGS of XMREF over seven load segments
* The segments match the sense amplifier loads so the load drop tracks VGS.
XMREF ref vgs VSS VSS sg13_lv_nmos w=4u l=0.6u       ; the input pair's length, so VGS tracks it
XMFOL pgate ref vgs VSS sg13_lv_nmos w=10u l=0.5u
XR1 vgs r1 VSS rppd w=0.5u l=19u b=0
XR2 r1 r2 VSS rppd w=0.5u l=19u b=0
XR3 r2 r3 VSS rppd w=0.5u l=19u b=0
XR4 r3 r4 VSS rppd w=0.5u l=19u b=0
XR5 r4 r5 VSS rppd w=0.5u l=19u b=0
XR6 r5 r6 VSS rppd w=0.5u l=19u b=0
XR7 r6 VSS VSS rppd w=0.5u l=19u b=0

* Bias the tail legs
* XMDSW copies the drop of a leg switch at the same current density, on the
* drain side as in the legs.
XMDSW VBN VDDS diode_drain VSS sg13_lv_nmos w=0.5u l=0.13u
XMDIODE diode_drain VBN VSS VSS sg13_lv_nmos w=1u l=0.5u   ; one leg finger
XCVBN VBN VSS cap_cmim w=30u l=30u                   ; about 1.4 pF holds VBN against the legs' kick

* Start the core from zero current
XMTRICKLE start VSS VDDS VDDS sg13_lv_pmos w=0.15u l=20u  ; a trickle that XMSENSE overcomes once the core runs
XMSENSE start vgs VSS VSS sg13_lv_nmos w=2u l=0.5u
XMINJECT pgate start vgs VSS sg13_lv_nmos w=0.5u l=0.5u

.ends bias
