* Gain-cell column stored levels over a 100 us hold

* Levels after the write wordline falls, from the column testbench at fast_hot
.param v_one=1.198 v_zero=-0.1

.include ../../spice/gc_array.spice
.include ../../spice/precharge.spice

* Supplies
vvdd vdd 0 {vdd}

* Array on hold
* Column 0 holds '1' against WBL at 0 and column 1 holds '0' against WBL at
* VDD, the worst leakage direction for each. Every wordline is idle.
xarr
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 rbl15 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 gc_array

* Bitline precharge, always on
xpre0 rbl0 0 0 vdd precharge
xpre1 rbl1 0 0 vdd precharge
xpre2 rbl2 0 0 vdd precharge
xpre3 rbl3 0 0 vdd precharge
xpre4 rbl4 0 0 vdd precharge
xpre5 rbl5 0 0 vdd precharge
xpre6 rbl6 0 0 vdd precharge
xpre7 rbl7 0 0 vdd precharge
xpre8 rbl8 0 0 vdd precharge
xpre9 rbl9 0 0 vdd precharge
xpre10 rbl10 0 0 vdd precharge
xpre11 rbl11 0 0 vdd precharge
xpre12 rbl12 0 0 vdd precharge
xpre13 rbl13 0 0 vdd precharge
xpre14 rbl14 0 0 vdd precharge
xpre15 rbl15 0 0 vdd precharge

* Read tunnelling fixture
* This copy of the read device sits at the mean bias of a '1' being read
* (gate coupled down to about 1.1 V, source on the low RWLB, drain on RBL).
vgate gate 0 1.1
vsource source 0 0
xread vdd gate source 0 sg13_lv_nmos w=0.15u l=1.0u

* Initial state
.ic v(xarr.sn_0_0)={v_one} v(xarr.sn_0_1)={v_zero} v(xarr.sn_0_2)={vdd} v(xarr.sn_0_3)={vdd}
+ v(xarr.sn_0_4)={vdd} v(xarr.sn_0_5)={vdd} v(xarr.sn_0_6)={vdd} v(xarr.sn_0_7)={vdd}
+ v(xarr.sn_0_8)={vdd} v(xarr.sn_0_9)={vdd} v(xarr.sn_0_10)={vdd} v(xarr.sn_0_11)={vdd}
+ v(xarr.sn_0_12)={vdd} v(xarr.sn_0_13)={vdd} v(xarr.sn_0_14)={vdd} v(xarr.sn_0_15)={vdd}
.ic v(xarr.sn_1_0)={v_one} v(xarr.sn_1_1)={v_zero} v(xarr.sn_1_2)={vdd} v(xarr.sn_1_3)={vdd}
+ v(xarr.sn_1_4)={vdd} v(xarr.sn_1_5)={vdd} v(xarr.sn_1_6)={vdd} v(xarr.sn_1_7)={vdd}
+ v(xarr.sn_1_8)={vdd} v(xarr.sn_1_9)={vdd} v(xarr.sn_1_10)={vdd} v(xarr.sn_1_11)={vdd}
+ v(xarr.sn_1_12)={vdd} v(xarr.sn_1_13)={vdd} v(xarr.sn_1_14)={vdd} v(xarr.sn_1_15)={vdd}
.ic v(xarr.sn_2_0)={v_one} v(xarr.sn_2_1)={v_zero} v(xarr.sn_2_2)={vdd} v(xarr.sn_2_3)={vdd}
+ v(xarr.sn_2_4)={vdd} v(xarr.sn_2_5)={vdd} v(xarr.sn_2_6)={vdd} v(xarr.sn_2_7)={vdd}
+ v(xarr.sn_2_8)={vdd} v(xarr.sn_2_9)={vdd} v(xarr.sn_2_10)={vdd} v(xarr.sn_2_11)={vdd}
+ v(xarr.sn_2_12)={vdd} v(xarr.sn_2_13)={vdd} v(xarr.sn_2_14)={vdd} v(xarr.sn_2_15)={vdd}
.ic v(xarr.sn_3_0)={v_one} v(xarr.sn_3_1)={v_zero} v(xarr.sn_3_2)={vdd} v(xarr.sn_3_3)={vdd}
+ v(xarr.sn_3_4)={vdd} v(xarr.sn_3_5)={vdd} v(xarr.sn_3_6)={vdd} v(xarr.sn_3_7)={vdd}
+ v(xarr.sn_3_8)={vdd} v(xarr.sn_3_9)={vdd} v(xarr.sn_3_10)={vdd} v(xarr.sn_3_11)={vdd}
+ v(xarr.sn_3_12)={vdd} v(xarr.sn_3_13)={vdd} v(xarr.sn_3_14)={vdd} v(xarr.sn_3_15)={vdd}
.ic v(xarr.sn_4_0)={v_one} v(xarr.sn_4_1)={v_zero} v(xarr.sn_4_2)={vdd} v(xarr.sn_4_3)={vdd}
+ v(xarr.sn_4_4)={vdd} v(xarr.sn_4_5)={vdd} v(xarr.sn_4_6)={vdd} v(xarr.sn_4_7)={vdd}
+ v(xarr.sn_4_8)={vdd} v(xarr.sn_4_9)={vdd} v(xarr.sn_4_10)={vdd} v(xarr.sn_4_11)={vdd}
+ v(xarr.sn_4_12)={vdd} v(xarr.sn_4_13)={vdd} v(xarr.sn_4_14)={vdd} v(xarr.sn_4_15)={vdd}
.ic v(xarr.sn_5_0)={v_one} v(xarr.sn_5_1)={v_zero} v(xarr.sn_5_2)={vdd} v(xarr.sn_5_3)={vdd}
+ v(xarr.sn_5_4)={vdd} v(xarr.sn_5_5)={vdd} v(xarr.sn_5_6)={vdd} v(xarr.sn_5_7)={vdd}
+ v(xarr.sn_5_8)={vdd} v(xarr.sn_5_9)={vdd} v(xarr.sn_5_10)={vdd} v(xarr.sn_5_11)={vdd}
+ v(xarr.sn_5_12)={vdd} v(xarr.sn_5_13)={vdd} v(xarr.sn_5_14)={vdd} v(xarr.sn_5_15)={vdd}
.ic v(xarr.sn_6_0)={v_one} v(xarr.sn_6_1)={v_zero} v(xarr.sn_6_2)={vdd} v(xarr.sn_6_3)={vdd}
+ v(xarr.sn_6_4)={vdd} v(xarr.sn_6_5)={vdd} v(xarr.sn_6_6)={vdd} v(xarr.sn_6_7)={vdd}
+ v(xarr.sn_6_8)={vdd} v(xarr.sn_6_9)={vdd} v(xarr.sn_6_10)={vdd} v(xarr.sn_6_11)={vdd}
+ v(xarr.sn_6_12)={vdd} v(xarr.sn_6_13)={vdd} v(xarr.sn_6_14)={vdd} v(xarr.sn_6_15)={vdd}
.ic v(xarr.sn_7_0)={v_one} v(xarr.sn_7_1)={v_zero} v(xarr.sn_7_2)={vdd} v(xarr.sn_7_3)={vdd}
+ v(xarr.sn_7_4)={vdd} v(xarr.sn_7_5)={vdd} v(xarr.sn_7_6)={vdd} v(xarr.sn_7_7)={vdd}
+ v(xarr.sn_7_8)={vdd} v(xarr.sn_7_9)={vdd} v(xarr.sn_7_10)={vdd} v(xarr.sn_7_11)={vdd}
+ v(xarr.sn_7_12)={vdd} v(xarr.sn_7_13)={vdd} v(xarr.sn_7_14)={vdd} v(xarr.sn_7_15)={vdd}
.ic v(xarr.sn_8_0)={v_one} v(xarr.sn_8_1)={v_zero} v(xarr.sn_8_2)={vdd} v(xarr.sn_8_3)={vdd}
+ v(xarr.sn_8_4)={vdd} v(xarr.sn_8_5)={vdd} v(xarr.sn_8_6)={vdd} v(xarr.sn_8_7)={vdd}
+ v(xarr.sn_8_8)={vdd} v(xarr.sn_8_9)={vdd} v(xarr.sn_8_10)={vdd} v(xarr.sn_8_11)={vdd}
+ v(xarr.sn_8_12)={vdd} v(xarr.sn_8_13)={vdd} v(xarr.sn_8_14)={vdd} v(xarr.sn_8_15)={vdd}
.ic v(xarr.sn_9_0)={v_one} v(xarr.sn_9_1)={v_zero} v(xarr.sn_9_2)={vdd} v(xarr.sn_9_3)={vdd}
+ v(xarr.sn_9_4)={vdd} v(xarr.sn_9_5)={vdd} v(xarr.sn_9_6)={vdd} v(xarr.sn_9_7)={vdd}
+ v(xarr.sn_9_8)={vdd} v(xarr.sn_9_9)={vdd} v(xarr.sn_9_10)={vdd} v(xarr.sn_9_11)={vdd}
+ v(xarr.sn_9_12)={vdd} v(xarr.sn_9_13)={vdd} v(xarr.sn_9_14)={vdd} v(xarr.sn_9_15)={vdd}
.ic v(xarr.sn_10_0)={v_one} v(xarr.sn_10_1)={v_zero} v(xarr.sn_10_2)={vdd} v(xarr.sn_10_3)={vdd}
+ v(xarr.sn_10_4)={vdd} v(xarr.sn_10_5)={vdd} v(xarr.sn_10_6)={vdd} v(xarr.sn_10_7)={vdd}
+ v(xarr.sn_10_8)={vdd} v(xarr.sn_10_9)={vdd} v(xarr.sn_10_10)={vdd} v(xarr.sn_10_11)={vdd}
+ v(xarr.sn_10_12)={vdd} v(xarr.sn_10_13)={vdd} v(xarr.sn_10_14)={vdd} v(xarr.sn_10_15)={vdd}
.ic v(xarr.sn_11_0)={v_one} v(xarr.sn_11_1)={v_zero} v(xarr.sn_11_2)={vdd} v(xarr.sn_11_3)={vdd}
+ v(xarr.sn_11_4)={vdd} v(xarr.sn_11_5)={vdd} v(xarr.sn_11_6)={vdd} v(xarr.sn_11_7)={vdd}
+ v(xarr.sn_11_8)={vdd} v(xarr.sn_11_9)={vdd} v(xarr.sn_11_10)={vdd} v(xarr.sn_11_11)={vdd}
+ v(xarr.sn_11_12)={vdd} v(xarr.sn_11_13)={vdd} v(xarr.sn_11_14)={vdd} v(xarr.sn_11_15)={vdd}
.ic v(xarr.sn_12_0)={v_one} v(xarr.sn_12_1)={v_zero} v(xarr.sn_12_2)={vdd} v(xarr.sn_12_3)={vdd}
+ v(xarr.sn_12_4)={vdd} v(xarr.sn_12_5)={vdd} v(xarr.sn_12_6)={vdd} v(xarr.sn_12_7)={vdd}
+ v(xarr.sn_12_8)={vdd} v(xarr.sn_12_9)={vdd} v(xarr.sn_12_10)={vdd} v(xarr.sn_12_11)={vdd}
+ v(xarr.sn_12_12)={vdd} v(xarr.sn_12_13)={vdd} v(xarr.sn_12_14)={vdd} v(xarr.sn_12_15)={vdd}
.ic v(xarr.sn_13_0)={v_one} v(xarr.sn_13_1)={v_zero} v(xarr.sn_13_2)={vdd} v(xarr.sn_13_3)={vdd}
+ v(xarr.sn_13_4)={vdd} v(xarr.sn_13_5)={vdd} v(xarr.sn_13_6)={vdd} v(xarr.sn_13_7)={vdd}
+ v(xarr.sn_13_8)={vdd} v(xarr.sn_13_9)={vdd} v(xarr.sn_13_10)={vdd} v(xarr.sn_13_11)={vdd}
+ v(xarr.sn_13_12)={vdd} v(xarr.sn_13_13)={vdd} v(xarr.sn_13_14)={vdd} v(xarr.sn_13_15)={vdd}
.ic v(xarr.sn_14_0)={v_one} v(xarr.sn_14_1)={v_zero} v(xarr.sn_14_2)={vdd} v(xarr.sn_14_3)={vdd}
+ v(xarr.sn_14_4)={vdd} v(xarr.sn_14_5)={vdd} v(xarr.sn_14_6)={vdd} v(xarr.sn_14_7)={vdd}
+ v(xarr.sn_14_8)={vdd} v(xarr.sn_14_9)={vdd} v(xarr.sn_14_10)={vdd} v(xarr.sn_14_11)={vdd}
+ v(xarr.sn_14_12)={vdd} v(xarr.sn_14_13)={vdd} v(xarr.sn_14_14)={vdd} v(xarr.sn_14_15)={vdd}
.ic v(xarr.sn_15_0)={v_one} v(xarr.sn_15_1)={v_zero} v(xarr.sn_15_2)={vdd} v(xarr.sn_15_3)={vdd}
+ v(xarr.sn_15_4)={vdd} v(xarr.sn_15_5)={vdd} v(xarr.sn_15_6)={vdd} v(xarr.sn_15_7)={vdd}
+ v(xarr.sn_15_8)={vdd} v(xarr.sn_15_9)={vdd} v(xarr.sn_15_10)={vdd} v(xarr.sn_15_11)={vdd}
+ v(xarr.sn_15_12)={vdd} v(xarr.sn_15_13)={vdd} v(xarr.sn_15_14)={vdd} v(xarr.sn_15_15)={vdd}

.option method=gear
.save v(xarr.sn_5_0) v(xarr.sn_5_1) i(vgate)
.tran 0.5u 100u

.control
run
echo
echo "column_retention: 100 us hold, '1' against WBL low, '0' against WBL high"

* Measure the stored levels
meas tran one_20us find v(xarr.sn_5_0) at=20u
meas tran one_100us find v(xarr.sn_5_0) at=100u
meas tran zero_20us find v(xarr.sn_5_1) at=20u
meas tran zero_100us find v(xarr.sn_5_1) at=100u
let one_loss_20us = v(xarr.sn_5_0)[0] - one_20us
let one_loss_100us = v(xarr.sn_5_0)[0] - one_100us
let zero_rise_20us = zero_20us - v(xarr.sn_5_1)[0]
let zero_rise_100us = zero_100us - v(xarr.sn_5_1)[0]
print one_loss_20us one_loss_100us zero_rise_20us zero_rise_100us

* Estimate the '1' charge that reads tunnel away
* A read lasts about 0.45 ns at fast_hot and a row sees up to 4000 reads
* between refreshes.
let gate_pa = -i(vgate)[0] * 1e12
let read_charge_ac = gate_pa * 1e-12 * 0.45e-9 * 1e18
let reads_charge_fc = read_charge_ac * 4000 * 1e-3
print gate_pa read_charge_ac reads_charge_fc
.endc

.end
