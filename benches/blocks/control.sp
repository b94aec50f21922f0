* Control and row decoder timing
.include ../../spice/control.spice
.include ../../spice/row_decoder.spice
.param tr=100p
* A 1e12 ohm shunt on every node lets the operating point converge with slow
* MOS at 0 C, where it stopped with 'timestep too small' at the trip latch.
.option method=gear reltol=1e-4 rshunt=1e12

VDD vdd 0 {vdd}

* inputs through 200 ohm
VCLK clks 0 pulse(0 {vdd} 5n {tr} {tr} 2.4n 5n)
RCLK clks clk 200
* edge 5 read row 5, 10 nop, 15 write row 10, 20 low-power read row 5,
* 25 and 30 nop, 35 read row 5; inputs change 0.3 ns after each edge
VREN rens 0 pwl(0 {vdd} 5.2n {vdd} 5.3n 0 15.2n 0 15.3n {vdd} 20.2n {vdd} 20.3n 0 30.2n 0 30.3n {vdd})
RREN rens ren 200
VWEN wens 0 pwl(0 0 10.2n 0 10.3n {vdd} 15.2n {vdd} 15.3n 0)
RWEN wens wen 200
VLP lps 0 pwl(0 0 15.2n 0 15.3n {vdd} 20.2n {vdd} 20.3n 0)
RLP lps lp 200
VA0 a0s 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 15.2n 0 15.3n {vdd})
VA1 a1s 0 pwl(0 0 10.2n 0 10.3n {vdd} 15.2n {vdd} 15.3n 0)
VA2 a2s 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 15.2n 0 15.3n {vdd})
VA3 a3s 0 pwl(0 0 10.2n 0 10.3n {vdd} 15.2n {vdd} 15.3n 0)
RA0 a0s a0 200
RA1 a1s a1 200
RA2 a2s a2 200
RA3 a3s a3 200

XC clk ren wen lp a0 a1 a2 a3 rtbl rtwlb aq0 aq1 aq2 aq3 rp wp tailen tailf lpq preb prebf se wclk vdd 0 control
XD aq0 aq1 aq2 aq3 rp wp
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wselb0 wselb1 wselb2 wselb3 wselb4 wselb5 wselb6 wselb7 wselb8 wselb9 wselb10 wselb11 wselb12 wselb13 wselb14 wselb15
+ rtwlb vdd 0 row_decoder

* stand-in timing bitline
XPT rtbl preb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XT1 rtbl vdd rtwlb 0 sg13_lv_nmos w=0.15u l=0.5u
XT2 rtbl vdd rtwlb 0 sg13_lv_nmos w=0.15u l=0.5u
CT rtbl 0 8f
* loads
CRW5 rwlb5 0 30f
CPB preb 0 100f
CSE se 0 150f
CTE tailen 0 60f
CTF tailf 0 150f

.ic v(xc.busy)=0 v(xc.busyb)={vdd}
.tran 20p 40n
.meas tran t_clk1 when v(clk)={vdd/2} rise=1
.meas tran t_tail1 when v(tailen)={vdd/2} rise=1
.meas tran t_preb1 when v(preb)={vdd/2} rise=1
.meas tran t_rwl1 when v(rwlb5)={vdd/2} fall=1
.meas tran t_rwlend1 when v(rwlb5)={vdd/2} rise=1
.meas tran t_se1 when v(se)={vdd/2} rise=1
.meas tran t_sefall1 when v(se)={vdd/2} fall=1
.meas tran t_prebon1 when v(preb)={vdd/2} fall=1
.meas tran t_wwl1 when v(wselb10)={vdd/2} fall=1
.meas tran t_wwlend1 when v(wselb10)={vdd/2} rise=1
.meas tran t_wclk when v(wclk)={vdd/2} rise=1
.meas tran t_rwl3 when v(rwlb5)={vdd/2} fall=2
.meas tran t_se3 when v(se)={vdd/2} rise=2
.meas tran t_sefall3 when v(se)={vdd/2} fall=2
.meas tran t_rwl4 when v(rwlb5)={vdd/2} fall=3
.meas tran t_se4 when v(se)={vdd/2} rise=3
.meas tran se_fast param='t_se1-t_rwl1'
.meas tran se_lp param='t_se3-t_rwl3'
.meas tran rp_width param='t_rwlend1-t_rwl1'
.meas tran wp_width param='t_wwlend1-t_wwl1'
.control
run
wrdata ctl.txt v(clk) v(xc.ckg) v(xc.start) v(xc.busy) v(tailen) v(preb) v(rp) v(rwlb5) v(rtbl) v(se) v(xc.done) v(wp) v(wselb10)
* Stop here: batch mode would run the transient a second time
quit
.endc
.end
