* Column sense amplifier

.subckt sense_amp RBL RREF VBN TAILEN TAILF LPQ SE DOUT VDDS VDD VSS

* Compare RBL with RREF
* The pair is sized by tools/gmid/preamp.tcl from the line below. Its currents
* are per device at tt with VBN settled, and the program scales them to the
* other corners as the bias does. The width keeps both modes 0.5 S/A inside
* 10 to 20 S/A at every corner, and W*L stays above 2 um2 for the offset.
* tools/gmid/direct.tcl simulates the pair here to confirm both.
* gmid preamp: id_fast=16.5u id_lp=4.81u gmid_fast=12 -> w=3.23u l=0.65u
XMINP out_bl RBL tail VSS sg13_lv_nmos w=3.23u l=0.65u   ; gm/ID program's width
XMINN out_ref RREF tail VSS sg13_lv_nmos w=3.23u l=0.65u  ; matched to XMINP

* Load each side with R plus 3R, bypass 3R in fast mode
XRBL1 VDDS bl3 VSS rppd w=0.5u l=57u b=0      ; 3R, three 19 um squares' worth in one strip
XRBL4 bl3 out_bl VSS rppd w=0.5u l=19u b=0    ; R
XMBYBL bl3 LPQ VDDS VDDS sg13_lv_pmos w=1.8u l=0.13u   ; shorts 3R in fast mode
XRREF1 VDDS ref3 VSS rppd w=0.5u l=57u b=0
XRREF4 ref3 out_ref VSS rppd w=0.5u l=19u b=0
XMBYREF ref3 LPQ VDDS VDDS sg13_lv_pmos w=1.8u l=0.13u

* Switch the four tail legs
* A leg turning on at its source draws channel charge from VBN, and the MOS
* capacitor on its enable line returns that charge. The legs are 0.5 um long,
* a quarter of the gate area of 1 um legs, so the capacitors that cancel their
* kick are a quarter too, and so is the charge that the enable lines switch.
XMLEG0 tail VBN leg0 VSS sg13_lv_nmos w=2u l=0.5u ng=2   ; 10 uA a leg, three and a half in fast mode
XMSW0 leg0 TAILEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCANCEL0 TAILEN VBN TAILEN VSS sg13_lv_nmos w=1.2u l=0.5u
XMLEG1 tail VBN leg1 VSS sg13_lv_nmos w=5u l=0.5u ng=5   ; legs 1 to 3, switched together by TAILF
XMSW1 leg1 TAILF VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XMCANCEL1 TAILF VBN TAILF VSS sg13_lv_nmos w=1.6u l=0.5u ng=3

* Fire the latch on SE, reset it while SE is low
XMCLK latch_tail SE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLIN1 int1 out_bl latch_tail VSS sg13_lv_nmos w=2u l=0.3u
XMLIN2 int2 out_ref latch_tail VSS sg13_lv_nmos w=2u l=0.3u
XMLN1 setn resetn int1 VSS sg13_lv_nmos w=1.5u l=0.3u
XMLN2 resetn setn int2 VSS sg13_lv_nmos w=1.5u l=0.3u
XMLP1 setn resetn VDDS VDDS sg13_lv_pmos w=1u l=0.2u
XMLP2 resetn setn VDDS VDDS sg13_lv_pmos w=1u l=0.2u
XMRS1 setn SE VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u
XMRS2 resetn SE VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u
XMRS3 int1 SE VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u
XMRS4 int2 SE VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u

* Buffer the latch outputs
* The set-reset gates load their inputs differently in each state. Without these
* inverters the latch showed a 25 mV offset toward the stored bit.
XMSETP set setn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSETN set setn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRESETP reset resetn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRESETN reset resetn VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Hold the decision until the next read
XMQP1 q_stack reset VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQP2 q qn q_stack VDD sg13_lv_pmos w=0.6u l=0.13u
XMQN1 q reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQN2 q qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQNP1 qn_stack set VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQNP2 qn q qn_stack VDD sg13_lv_pmos w=0.6u l=0.13u
XMQNN1 qn set VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQNN2 qn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Drive DOUT
XMDP DOUT qn VDD VDD sg13_lv_pmos w=1u l=0.13u
XMDN DOUT qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends sense_amp
