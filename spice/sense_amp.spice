* Column sense amplifier

.subckt sense_amp RBL RREF VBN TAILEN TAILF LPQ SE DOUT VDDS VDD VSS

* Compare RBL with RREF
* The pair is sized by tools/gmid/preamp.tcl from the line below. Its currents
* are per device at tt with VBN settled, and the program scales them to the
* other corners as the bias does. The width keeps both modes 0.5 S/A inside
* 10 to 20 S/A at every corner, and W*L stays above 2 um2 for the offset.
* tools/gmid/direct.tcl simulates the pair here to confirm both.
* gmid preamp: id_fast=11.6u id_lp=3.35u gmid_fast=12 -> w=2.72u l=0.8u
XMINP out_bl RBL tail VSS sg13_lv_nmos w=2.72u l=0.8u   ; gm/ID program's width
XMINN out_ref RREF tail VSS sg13_lv_nmos w=2.72u l=0.8u  ; matched to XMINP

* Load each side with R plus 3R, bypass 3R in fast mode
* The preamp's gain is gm/ID times the load drop, and the drop is least at
* fast_hot. Loads half as long again give 0.2 V there, which divides the
* latch's offset by a larger gain. Longer loads gained nothing more, because
* the outputs then settle too slowly for SE.
XRBL1 VDDS bl3 VSS rppd w=0.5u l=114u b=0     ; 3R, three R strips' worth in one
XRBL4 bl3 out_bl VSS rppd w=0.5u l=38u b=0    ; R, for a drop of 0.2 V at fast_hot
XMBYBL bl3 LPQ VDDS VDDS sg13_lv_pmos w=1.8u l=0.13u   ; shorts 3R in fast mode
XRREF1 VDDS ref3 VSS rppd w=0.5u l=114u b=0
XRREF4 ref3 out_ref VSS rppd w=0.5u l=38u b=0
XMBYREF ref3 LPQ VDDS VDDS sg13_lv_pmos w=1.8u l=0.13u

* Switch the four tail legs
* A leg switched at its source draws its channel charge from VBN when it
* turns on, and kicks VBN down. A leg switched at its drain keeps its channel
* while off and only goes from triode to saturation, which kicks VBN up by
* about half as much. Each enable line switches both kinds in about that
* ratio, so the kicks cancel without capacitors on the enable lines.
XMSW0S leg0s TAILEN VSS VSS sg13_lv_nmos w=0.375u l=0.13u
XMLEG0S tail VBN leg0s VSS sg13_lv_nmos w=0.75u l=0.5u   ; leg 0 is 7.5 uA, one finger each way
XMSW0D tail TAILEN leg0d VSS sg13_lv_nmos w=0.375u l=0.13u
XMLEG0D leg0d VBN VSS VSS sg13_lv_nmos w=0.75u l=0.5u
XMSW1S leg1s TAILF VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLEG1S tail VBN leg1s VSS sg13_lv_nmos w=0.75u l=0.5u   ; legs 1 to 3, one finger of five at the source
XMSW1D tail TAILF leg1d VSS sg13_lv_nmos w=0.9u l=0.13u
XMLEG1D leg1d VBN VSS VSS sg13_lv_nmos w=3u l=0.5u ng=4

* Fire the latch on SE, reset it while SE is low
* The latch tail is weak so that the input devices integrate the preamp's
* difference at a low current density before the cross-coupled devices take
* over, which lowers their share of the offset. It costs about 0.1 ns of
* access.
XMCLK latch_tail SE VSS VSS sg13_lv_nmos w=0.3u l=0.3u   ; weak, so XMLIN1 and XMLIN2 integrate longer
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
