* Gain-cell column write and read

.param nb=0

* Hold the read pulse at 0.6 ns so that every sample falls inside it
* The self-timed pulse at tt is about 0.55 ns.
.param tpulse=0.6n

* Estimated loads
* Array lines are 40 um long at 0.2 fF/um, the reference line twice that and
* the timing lines about 10 um. The control's timing inverter adds 2 fF.
.param c_sense=15f
.param c_bitwire=8f
.param c_wordwire=8f
.param c_refwire=16f
.param c_timing=2f

.include ../../spice/gc_array.spice
.include ../../spice/precharge.spice
.include ../../spice/write_driver.spice
.include ../../spice/wl_shifter.spice

* Stand-in driver for decoder and control outputs
.subckt drv in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends drv

* Supplies
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}
vvdds vdds 0 {vdd}
vvdds_rbl0 vdds_rbl 0 {vdd}
vvdds_rref vdds_ref 0 {vdd}
vvdds_rtbl vdds_tbl 0 {vdd}

* Stimulus
* Write '1' at 5 ns, read it at 10 ns (fast) and 15 ns (low power),
* write '0' at 20 ns and read it at 25 ns (fast). Driver inputs are inverted.
.param tr=50p
vdin din_in 0 pwl(0 {vdd} 4n {vdd} {4n+tr} 0 19n 0 {19n+tr} {vdd})
vclk clk_in 0 pulse({vdd} 0 5n {tr} {tr} 2.5n 15n)
vsel sel_in 0 pulse(0 {vdd} 5.5n {tr} {tr} 2n 15n)
vrd rd_in 0 pwl(0 0 10.5n 0 {10.5n+tr} {vdd} {10.5n+tpulse} {vdd} {10.5n+tpulse+tr} 0
+ 15.5n 0 {15.5n+tr} {vdd} {15.5n+tpulse} {vdd} {15.5n+tpulse+tr} 0
+ 25.5n 0 {25.5n+tr} {vdd} {25.5n+tpulse} {vdd} {25.5n+tpulse+tr} 0)
vpre pre_in 0 pwl(0 {vdd} 10.2n {vdd} {10.2n+tr} 0 11.3n 0 {11.3n+tr} {vdd}
+ 15.2n {vdd} {15.2n+tr} 0 16.3n 0 {16.3n+tr} {vdd}
+ 25.2n {vdd} {25.2n+tr} 0 26.3n 0 {26.3n+tr} {vdd})
vpref pref_in 0 pwl(0 {vdd} 10.2n {vdd} {10.2n+tr} 0 11.3n 0 {11.3n+tr} {vdd}
+ 12n {vdd} {12n+tr} 0 19n 0 {19n+tr} {vdd}
+ 25.2n {vdd} {25.2n+tr} 0 26.3n 0 {26.3n+tr} {vdd})

xdrvdin din_in din vdd 0 drv
xdrvclk clk_in wclk vdd 0 drv
xdrvsel sel_in selb vdd 0 drv
xdrvrwl rd_in rwlb5 vdd 0 drv wn=4u wp=8u
xdrvrtwl rd_in rtwlb vdd 0 drv wn=4u wp=8u
xdrvpre pre_in preb vdd 0 drv wn=4u wp=8u
xdrvpref pref_in prebf vdd 0 drv wn=4u wp=8u

* Array, row 5 and column 0 under test
xarr
+ vdd vdd vdd vdd vdd rwlb5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0
+ wwl5 0 0 0 0 0 0 0 0 0 0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9
+ rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 wbl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd rref rtbl rtwlb vdd 0 gc_array

* Write path
xwd din wclk wbl0 vdd 0 write_driver
xwl selb wwl5 vdd vpp 0 wl_shifter
xwblwire wbl0 0 cparasitic c={c_bitwire}
xwwlwire wwl5 0 cparasitic c={c_wordwire}
xrwlwire rwlb5 0 cparasitic c={c_wordwire}

* Bitline under test
xpre0 rbl0 preb prebf vdds_rbl precharge
xsa0 rbl0 0 cparasitic c={c_sense}
xwire0 rbl0 0 cparasitic c={c_bitwire}

* Idle bitlines
xpre1 rbl1 preb prebf vdds precharge
xsa1 rbl1 0 cparasitic c={c_sense}
xwire1 rbl1 0 cparasitic c={c_bitwire}
xpre2 rbl2 preb prebf vdds precharge
xsa2 rbl2 0 cparasitic c={c_sense}
xwire2 rbl2 0 cparasitic c={c_bitwire}
xpre3 rbl3 preb prebf vdds precharge
xsa3 rbl3 0 cparasitic c={c_sense}
xwire3 rbl3 0 cparasitic c={c_bitwire}
xpre4 rbl4 preb prebf vdds precharge
xsa4 rbl4 0 cparasitic c={c_sense}
xwire4 rbl4 0 cparasitic c={c_bitwire}
xpre5 rbl5 preb prebf vdds precharge
xsa5 rbl5 0 cparasitic c={c_sense}
xwire5 rbl5 0 cparasitic c={c_bitwire}
xpre6 rbl6 preb prebf vdds precharge
xsa6 rbl6 0 cparasitic c={c_sense}
xwire6 rbl6 0 cparasitic c={c_bitwire}
xpre7 rbl7 preb prebf vdds precharge
xsa7 rbl7 0 cparasitic c={c_sense}
xwire7 rbl7 0 cparasitic c={c_bitwire}
xpre8 rbl8 preb prebf vdds precharge
xsa8 rbl8 0 cparasitic c={c_sense}
xwire8 rbl8 0 cparasitic c={c_bitwire}
xpre9 rbl9 preb prebf vdds precharge
xsa9 rbl9 0 cparasitic c={c_sense}
xwire9 rbl9 0 cparasitic c={c_bitwire}
xpre10 rbl10 preb prebf vdds precharge
xsa10 rbl10 0 cparasitic c={c_sense}
xwire10 rbl10 0 cparasitic c={c_bitwire}
xpre11 rbl11 preb prebf vdds precharge
xsa11 rbl11 0 cparasitic c={c_sense}
xwire11 rbl11 0 cparasitic c={c_bitwire}
xpre12 rbl12 preb prebf vdds precharge
xsa12 rbl12 0 cparasitic c={c_sense}
xwire12 rbl12 0 cparasitic c={c_bitwire}
xpre13 rbl13 preb prebf vdds precharge
xsa13 rbl13 0 cparasitic c={c_sense}
xwire13 rbl13 0 cparasitic c={c_bitwire}
xpre14 rbl14 preb prebf vdds precharge
xsa14 rbl14 0 cparasitic c={c_sense}
xwire14 rbl14 0 cparasitic c={c_bitwire}
xpre15 rbl15 preb prebf vdds precharge
xsa15 rbl15 0 cparasitic c={c_sense}
xwire15 rbl15 0 cparasitic c={c_bitwire}

* Reference line
xpreref0 rref preb prebf vdds_ref precharge
xpreref1 rref preb prebf vdds_ref precharge
xpreref2 rref preb prebf vdds_ref precharge
xpreref3 rref preb prebf vdds_ref precharge
xpreref4 rref preb prebf vdds_ref precharge
xpreref5 rref preb prebf vdds_ref precharge
xpreref6 rref preb prebf vdds_ref precharge
xpreref7 rref preb prebf vdds_ref precharge
xpreref8 rref preb prebf vdds_ref precharge
xpreref9 rref preb prebf vdds_ref precharge
xpreref10 rref preb prebf vdds_ref precharge
xpreref11 rref preb prebf vdds_ref precharge
xpreref12 rref preb prebf vdds_ref precharge
xpreref13 rref preb prebf vdds_ref precharge
xpreref14 rref preb prebf vdds_ref precharge
xpreref15 rref preb prebf vdds_ref precharge
xpreref16 rref preb prebf vdds_ref precharge
xpreref17 rref preb prebf vdds_ref precharge
xpreref18 rref preb prebf vdds_ref precharge
xpreref19 rref preb prebf vdds_ref precharge
xpreref20 rref preb prebf vdds_ref precharge
xpreref21 rref preb prebf vdds_ref precharge
xpreref22 rref preb prebf vdds_ref precharge
xpreref23 rref preb prebf vdds_ref precharge
xpreref24 rref preb prebf vdds_ref precharge
xpreref25 rref preb prebf vdds_ref precharge
xpreref26 rref preb prebf vdds_ref precharge
xpreref27 rref preb prebf vdds_ref precharge
xpreref28 rref preb prebf vdds_ref precharge
xpreref29 rref preb prebf vdds_ref precharge
xpreref30 rref preb prebf vdds_ref precharge
xpreref31 rref preb prebf vdds_ref precharge
xpreref32 rref preb prebf vdds_ref precharge
xpreref33 rref preb prebf vdds_ref precharge
xpreref34 rref preb prebf vdds_ref precharge
xpreref35 rref preb prebf vdds_ref precharge
xpreref36 rref preb prebf vdds_ref precharge
xpreref37 rref preb prebf vdds_ref precharge
xpreref38 rref preb prebf vdds_ref precharge
xpreref39 rref preb prebf vdds_ref precharge
xsaref rref 0 cparasitic c={16*c_sense}
xwireref rref 0 cparasitic c={c_refwire}

* Timing line
xpretbl rtbl preb prebf vdds_tbl precharge
xinvtbl rtbl 0 cparasitic c={c_timing}
xwiretbl rtbl 0 cparasitic c={c_timing}
xwiretwl rtwlb 0 cparasitic c={c_timing}

* Initial state
* The write driver holds '0' and the shifter is idle. The other cells of
* column 0 hold nb, which the control loop sets to 0 and then 1.
.ic v(xwd.ma)=0 v(xwd.mb)={vdd} v(xwd.mc)=0 v(xwd.sa)={vdd} v(xwd.sb)=0 v(xwd.sc)={vdd}
.ic v(xwl.lata)={vpp} v(xwl.latb)=0 v(xarr.sn_5_0)=0
.ic v(xarr.sn_0_0)={nb*vdd} v(xarr.sn_1_0)={nb*vdd} v(xarr.sn_2_0)={nb*vdd} v(xarr.sn_3_0)={nb*vdd}
+ v(xarr.sn_4_0)={nb*vdd} v(xarr.sn_6_0)={nb*vdd} v(xarr.sn_7_0)={nb*vdd} v(xarr.sn_8_0)={nb*vdd}
+ v(xarr.sn_9_0)={nb*vdd} v(xarr.sn_10_0)={nb*vdd} v(xarr.sn_11_0)={nb*vdd} v(xarr.sn_12_0)={nb*vdd}
+ v(xarr.sn_13_0)={nb*vdd} v(xarr.sn_14_0)={nb*vdd} v(xarr.sn_15_0)={nb*vdd}
.ic v(xarr.sn_0_1)={vdd} v(xarr.sn_0_2)={vdd} v(xarr.sn_0_3)={vdd} v(xarr.sn_0_4)={vdd}
+ v(xarr.sn_0_5)={vdd} v(xarr.sn_0_6)={vdd} v(xarr.sn_0_7)={vdd} v(xarr.sn_0_8)={vdd}
+ v(xarr.sn_0_9)={vdd} v(xarr.sn_0_10)={vdd} v(xarr.sn_0_11)={vdd} v(xarr.sn_0_12)={vdd}
+ v(xarr.sn_0_13)={vdd} v(xarr.sn_0_14)={vdd} v(xarr.sn_0_15)={vdd}
.ic v(xarr.sn_1_1)={vdd} v(xarr.sn_1_2)={vdd} v(xarr.sn_1_3)={vdd} v(xarr.sn_1_4)={vdd}
+ v(xarr.sn_1_5)={vdd} v(xarr.sn_1_6)={vdd} v(xarr.sn_1_7)={vdd} v(xarr.sn_1_8)={vdd}
+ v(xarr.sn_1_9)={vdd} v(xarr.sn_1_10)={vdd} v(xarr.sn_1_11)={vdd} v(xarr.sn_1_12)={vdd}
+ v(xarr.sn_1_13)={vdd} v(xarr.sn_1_14)={vdd} v(xarr.sn_1_15)={vdd}
.ic v(xarr.sn_2_1)={vdd} v(xarr.sn_2_2)={vdd} v(xarr.sn_2_3)={vdd} v(xarr.sn_2_4)={vdd}
+ v(xarr.sn_2_5)={vdd} v(xarr.sn_2_6)={vdd} v(xarr.sn_2_7)={vdd} v(xarr.sn_2_8)={vdd}
+ v(xarr.sn_2_9)={vdd} v(xarr.sn_2_10)={vdd} v(xarr.sn_2_11)={vdd} v(xarr.sn_2_12)={vdd}
+ v(xarr.sn_2_13)={vdd} v(xarr.sn_2_14)={vdd} v(xarr.sn_2_15)={vdd}
.ic v(xarr.sn_3_1)={vdd} v(xarr.sn_3_2)={vdd} v(xarr.sn_3_3)={vdd} v(xarr.sn_3_4)={vdd}
+ v(xarr.sn_3_5)={vdd} v(xarr.sn_3_6)={vdd} v(xarr.sn_3_7)={vdd} v(xarr.sn_3_8)={vdd}
+ v(xarr.sn_3_9)={vdd} v(xarr.sn_3_10)={vdd} v(xarr.sn_3_11)={vdd} v(xarr.sn_3_12)={vdd}
+ v(xarr.sn_3_13)={vdd} v(xarr.sn_3_14)={vdd} v(xarr.sn_3_15)={vdd}
.ic v(xarr.sn_4_1)={vdd} v(xarr.sn_4_2)={vdd} v(xarr.sn_4_3)={vdd} v(xarr.sn_4_4)={vdd}
+ v(xarr.sn_4_5)={vdd} v(xarr.sn_4_6)={vdd} v(xarr.sn_4_7)={vdd} v(xarr.sn_4_8)={vdd}
+ v(xarr.sn_4_9)={vdd} v(xarr.sn_4_10)={vdd} v(xarr.sn_4_11)={vdd} v(xarr.sn_4_12)={vdd}
+ v(xarr.sn_4_13)={vdd} v(xarr.sn_4_14)={vdd} v(xarr.sn_4_15)={vdd}
.ic v(xarr.sn_5_1)={vdd} v(xarr.sn_5_2)={vdd} v(xarr.sn_5_3)={vdd} v(xarr.sn_5_4)={vdd}
+ v(xarr.sn_5_5)={vdd} v(xarr.sn_5_6)={vdd} v(xarr.sn_5_7)={vdd} v(xarr.sn_5_8)={vdd}
+ v(xarr.sn_5_9)={vdd} v(xarr.sn_5_10)={vdd} v(xarr.sn_5_11)={vdd} v(xarr.sn_5_12)={vdd}
+ v(xarr.sn_5_13)={vdd} v(xarr.sn_5_14)={vdd} v(xarr.sn_5_15)={vdd}
.ic v(xarr.sn_6_1)={vdd} v(xarr.sn_6_2)={vdd} v(xarr.sn_6_3)={vdd} v(xarr.sn_6_4)={vdd}
+ v(xarr.sn_6_5)={vdd} v(xarr.sn_6_6)={vdd} v(xarr.sn_6_7)={vdd} v(xarr.sn_6_8)={vdd}
+ v(xarr.sn_6_9)={vdd} v(xarr.sn_6_10)={vdd} v(xarr.sn_6_11)={vdd} v(xarr.sn_6_12)={vdd}
+ v(xarr.sn_6_13)={vdd} v(xarr.sn_6_14)={vdd} v(xarr.sn_6_15)={vdd}
.ic v(xarr.sn_7_1)={vdd} v(xarr.sn_7_2)={vdd} v(xarr.sn_7_3)={vdd} v(xarr.sn_7_4)={vdd}
+ v(xarr.sn_7_5)={vdd} v(xarr.sn_7_6)={vdd} v(xarr.sn_7_7)={vdd} v(xarr.sn_7_8)={vdd}
+ v(xarr.sn_7_9)={vdd} v(xarr.sn_7_10)={vdd} v(xarr.sn_7_11)={vdd} v(xarr.sn_7_12)={vdd}
+ v(xarr.sn_7_13)={vdd} v(xarr.sn_7_14)={vdd} v(xarr.sn_7_15)={vdd}
.ic v(xarr.sn_8_1)={vdd} v(xarr.sn_8_2)={vdd} v(xarr.sn_8_3)={vdd} v(xarr.sn_8_4)={vdd}
+ v(xarr.sn_8_5)={vdd} v(xarr.sn_8_6)={vdd} v(xarr.sn_8_7)={vdd} v(xarr.sn_8_8)={vdd}
+ v(xarr.sn_8_9)={vdd} v(xarr.sn_8_10)={vdd} v(xarr.sn_8_11)={vdd} v(xarr.sn_8_12)={vdd}
+ v(xarr.sn_8_13)={vdd} v(xarr.sn_8_14)={vdd} v(xarr.sn_8_15)={vdd}
.ic v(xarr.sn_9_1)={vdd} v(xarr.sn_9_2)={vdd} v(xarr.sn_9_3)={vdd} v(xarr.sn_9_4)={vdd}
+ v(xarr.sn_9_5)={vdd} v(xarr.sn_9_6)={vdd} v(xarr.sn_9_7)={vdd} v(xarr.sn_9_8)={vdd}
+ v(xarr.sn_9_9)={vdd} v(xarr.sn_9_10)={vdd} v(xarr.sn_9_11)={vdd} v(xarr.sn_9_12)={vdd}
+ v(xarr.sn_9_13)={vdd} v(xarr.sn_9_14)={vdd} v(xarr.sn_9_15)={vdd}
.ic v(xarr.sn_10_1)={vdd} v(xarr.sn_10_2)={vdd} v(xarr.sn_10_3)={vdd} v(xarr.sn_10_4)={vdd}
+ v(xarr.sn_10_5)={vdd} v(xarr.sn_10_6)={vdd} v(xarr.sn_10_7)={vdd} v(xarr.sn_10_8)={vdd}
+ v(xarr.sn_10_9)={vdd} v(xarr.sn_10_10)={vdd} v(xarr.sn_10_11)={vdd} v(xarr.sn_10_12)={vdd}
+ v(xarr.sn_10_13)={vdd} v(xarr.sn_10_14)={vdd} v(xarr.sn_10_15)={vdd}
.ic v(xarr.sn_11_1)={vdd} v(xarr.sn_11_2)={vdd} v(xarr.sn_11_3)={vdd} v(xarr.sn_11_4)={vdd}
+ v(xarr.sn_11_5)={vdd} v(xarr.sn_11_6)={vdd} v(xarr.sn_11_7)={vdd} v(xarr.sn_11_8)={vdd}
+ v(xarr.sn_11_9)={vdd} v(xarr.sn_11_10)={vdd} v(xarr.sn_11_11)={vdd} v(xarr.sn_11_12)={vdd}
+ v(xarr.sn_11_13)={vdd} v(xarr.sn_11_14)={vdd} v(xarr.sn_11_15)={vdd}
.ic v(xarr.sn_12_1)={vdd} v(xarr.sn_12_2)={vdd} v(xarr.sn_12_3)={vdd} v(xarr.sn_12_4)={vdd}
+ v(xarr.sn_12_5)={vdd} v(xarr.sn_12_6)={vdd} v(xarr.sn_12_7)={vdd} v(xarr.sn_12_8)={vdd}
+ v(xarr.sn_12_9)={vdd} v(xarr.sn_12_10)={vdd} v(xarr.sn_12_11)={vdd} v(xarr.sn_12_12)={vdd}
+ v(xarr.sn_12_13)={vdd} v(xarr.sn_12_14)={vdd} v(xarr.sn_12_15)={vdd}
.ic v(xarr.sn_13_1)={vdd} v(xarr.sn_13_2)={vdd} v(xarr.sn_13_3)={vdd} v(xarr.sn_13_4)={vdd}
+ v(xarr.sn_13_5)={vdd} v(xarr.sn_13_6)={vdd} v(xarr.sn_13_7)={vdd} v(xarr.sn_13_8)={vdd}
+ v(xarr.sn_13_9)={vdd} v(xarr.sn_13_10)={vdd} v(xarr.sn_13_11)={vdd} v(xarr.sn_13_12)={vdd}
+ v(xarr.sn_13_13)={vdd} v(xarr.sn_13_14)={vdd} v(xarr.sn_13_15)={vdd}
.ic v(xarr.sn_14_1)={vdd} v(xarr.sn_14_2)={vdd} v(xarr.sn_14_3)={vdd} v(xarr.sn_14_4)={vdd}
+ v(xarr.sn_14_5)={vdd} v(xarr.sn_14_6)={vdd} v(xarr.sn_14_7)={vdd} v(xarr.sn_14_8)={vdd}
+ v(xarr.sn_14_9)={vdd} v(xarr.sn_14_10)={vdd} v(xarr.sn_14_11)={vdd} v(xarr.sn_14_12)={vdd}
+ v(xarr.sn_14_13)={vdd} v(xarr.sn_14_14)={vdd} v(xarr.sn_14_15)={vdd}
.ic v(xarr.sn_15_1)={vdd} v(xarr.sn_15_2)={vdd} v(xarr.sn_15_3)={vdd} v(xarr.sn_15_4)={vdd}
+ v(xarr.sn_15_5)={vdd} v(xarr.sn_15_6)={vdd} v(xarr.sn_15_7)={vdd} v(xarr.sn_15_8)={vdd}
+ v(xarr.sn_15_9)={vdd} v(xarr.sn_15_10)={vdd} v(xarr.sn_15_11)={vdd} v(xarr.sn_15_12)={vdd}
+ v(xarr.sn_15_13)={vdd} v(xarr.sn_15_14)={vdd} v(xarr.sn_15_15)={vdd}

.option method=gear
.save v(vdd) v(vpp) v(wclk) v(wbl0) v(wwl5) v(rwlb5) v(preb) v(rbl0) v(rref) v(rtbl) v(xarr.sn_5_0)
.save i(vvdds_rbl0) i(vvdds_rref) i(vvdds_rtbl)
.tran 20p 30n

.control
foreach nb 0 1
  alterparam nb=$nb
  reset
  run
  echo
  echo "column: other cells of column 0 hold {$nb}"
  let neighbours = $nb
  print neighbours
  let vdd_level = v(vdd)[0]
  let vpp_level = v(vpp)[0]
  let half = vdd_level / 2

  * Measure the cell just before the wordline falls and 2 ns later
  let wwl_high = vpp_level - 0.05
  let t_wwl1 = 0
  let t_wwl0 = 0
  meas tran t_wwl1 when v(wwl5)=$&wwl_high fall=1
  meas tran t_wwl0 when v(wwl5)=$&wwl_high fall=2
  let t_hold1 = t_wwl1 + 2e-9
  let t_hold0 = t_wwl0 + 2e-9
  meas tran sn1_written find v(xarr.sn_5_0) at=$&t_wwl1
  meas tran sn0_written find v(xarr.sn_5_0) at=$&t_wwl0
  meas tran sn1_held find v(xarr.sn_5_0) at=$&t_hold1
  meas tran sn0_held find v(xarr.sn_5_0) at=$&t_hold0
  let sn1_shortfall = vdd_level - sn1_written
  print sn1_written sn1_shortfall sn1_held sn0_written sn0_held

  * Measure the write wordline and bitline
  let wwl_mid = vpp_level / 2
  meas tran t_wwl_rise when v(wwl5)=$&wwl_mid rise=1
  meas tran t_wwl_fall when v(wwl5)=$&wwl_mid fall=1
  meas tran t_clk when v(wclk)=$&half rise=1
  meas tran t_wbl when v(wbl0)=$&half rise=1
  let wwl_width_ns = (t_wwl_fall - t_wwl_rise) * 1e9
  let wbl_delay_ns = (t_wbl - t_clk) * 1e9
  print wwl_width_ns wbl_delay_ns

  * Measure each read from its RWLB edge
  foreach read 1 2 3
    if $read = 1
      set tag = "read1"
    end
    if $read = 2
      set tag = "read1_lp"
    end
    if $read = 3
      set tag = "read0"
    end
    let t_rd = 0
    meas tran t_rd when v(rwlb5)=$&half fall=$read
    let t_pre = t_rd - 0.1e-9
    let t_a = t_rd + 0.2e-9
    let t_b = t_rd + 0.4e-9
    let t_c = t_rd + 0.6e-9
    let t_end = t_rd + 1.0e-9
    meas tran {$tag}_sn_min min v(xarr.sn_5_0) from=$&t_rd to=$&t_end
    print {$tag}_sn_min
    foreach line rbl0 rref rtbl
      meas tran v_pre find v($line) at=$&t_pre
      meas tran v_a find v($line) at=$&t_a
      meas tran v_b find v($line) at=$&t_b
      meas tran v_c find v($line) at=$&t_c
      let {$tag}_{$line}_drop_0p2 = v_pre - v_a
      let {$tag}_{$line}_drop_0p4 = v_pre - v_b
      let {$tag}_{$line}_drop_0p6 = v_pre - v_c
      print {$tag}_{$line}_drop_0p2 {$tag}_{$line}_drop_0p4 {$tag}_{$line}_drop_0p6
    end
  end

  * Estimate line capacitances from the charge precharge puts back
  * The window closes before PREBF rises at 12 ns, whose coupling would
  * otherwise be counted as line charge.
  meas tran t_rd when v(rwlb5)=$&half fall=1
  meas tran t_on when v(preb)=$&half fall=1
  let t_pre = t_rd - 0.1e-9
  let t_from = t_rd - 0.5e-9
  let t_last = t_on - 0.1e-9
  let t_to = t_on + 0.55e-9
  foreach line rbl0 rref rtbl
    meas tran v_pre find v($line) at=$&t_pre
    meas tran v_last find v($line) at=$&t_last
    meas tran q_line integ i(vvdds_{$line}) from=$&t_from to=$&t_to
    let c_{$line}_ff = -q_line / (v_pre - v_last) * 1e15
    print c_{$line}_ff
  end

  * Measure bitline restore, all legs and leg 0 alone
  foreach read 1 2
    meas tran t_on when v(preb)=$&half fall=$read
    let t_from = t_on - 1.2e-9
    meas tran v_pre find v(rbl0) at=$&t_from
    let v_back = v_pre - 0.01
    meas tran t_back when v(rbl0)=$&v_back rise=1 from=$&t_on
    let restore_{$read} = t_back - t_on
  end
  let restore_fast_ns = restore_1 * 1e9
  let restore_leg0_ns = restore_2 * 1e9
  print restore_fast_ns restore_leg0_ns
end
.endc

.end
