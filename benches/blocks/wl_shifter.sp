* Write-wordline shifter edges and latch ratio

.param c_wordwire=8f

.include ../../spice/wl_shifter.spice

* Stand-in for the decoder's write NAND
.subckt drv in out vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends drv

* Supplies
vvdd vdd 0 {vdd}
vvpp vpp 0 {vpp}

* Stimulus, a 2 ns select at 2 ns and 7 ns
vsel sel_in 0 pulse(0 {vdd} 2n 50p 50p 2n 5n)
xdrvsel sel_in selb vdd 0 drv

* Shifter with one row of write devices on its wordline
xwl selb wwl vdd vpp 0 wl_shifter
xwire wwl 0 cparasitic c={c_wordwire}
xw0 vdd wwl sn0 0 sg13_hv_nmos w=0.3u l=0.6u
xw1 vdd wwl sn1 0 sg13_hv_nmos w=0.3u l=0.6u
xw2 vdd wwl sn2 0 sg13_hv_nmos w=0.3u l=0.6u
xw3 vdd wwl sn3 0 sg13_hv_nmos w=0.3u l=0.6u
xw4 vdd wwl sn4 0 sg13_hv_nmos w=0.3u l=0.6u
xw5 vdd wwl sn5 0 sg13_hv_nmos w=0.3u l=0.6u
xw6 vdd wwl sn6 0 sg13_hv_nmos w=0.3u l=0.6u
xw7 vdd wwl sn7 0 sg13_hv_nmos w=0.3u l=0.6u
xw8 0 wwl sn8 0 sg13_hv_nmos w=0.3u l=0.6u
xw9 0 wwl sn9 0 sg13_hv_nmos w=0.3u l=0.6u
xw10 0 wwl sn10 0 sg13_hv_nmos w=0.3u l=0.6u
xw11 0 wwl sn11 0 sg13_hv_nmos w=0.3u l=0.6u
xw12 0 wwl sn12 0 sg13_hv_nmos w=0.3u l=0.6u
xw13 0 wwl sn13 0 sg13_hv_nmos w=0.3u l=0.6u
xw14 0 wwl sn14 0 sg13_hv_nmos w=0.3u l=0.6u
xw15 0 wwl sn15 0 sg13_hv_nmos w=0.3u l=0.6u
xc0 sn0 0 cap_cmim w=1.8u l=1.8u
xc1 sn1 0 cap_cmim w=1.8u l=1.8u
xc2 sn2 0 cap_cmim w=1.8u l=1.8u
xc3 sn3 0 cap_cmim w=1.8u l=1.8u
xc4 sn4 0 cap_cmim w=1.8u l=1.8u
xc5 sn5 0 cap_cmim w=1.8u l=1.8u
xc6 sn6 0 cap_cmim w=1.8u l=1.8u
xc7 sn7 0 cap_cmim w=1.8u l=1.8u
xc8 sn8 0 cap_cmim w=1.8u l=1.8u
xc9 sn9 0 cap_cmim w=1.8u l=1.8u
xc10 sn10 0 cap_cmim w=1.8u l=1.8u
xc11 sn11 0 cap_cmim w=1.8u l=1.8u
xc12 sn12 0 cap_cmim w=1.8u l=1.8u
xc13 sn13 0 cap_cmim w=1.8u l=1.8u
xc14 sn14 0 cap_cmim w=1.8u l=1.8u
xc15 sn15 0 cap_cmim w=1.8u l=1.8u

* Latch ratio fixture
* These two devices copy the shifter's pull-down and cross-coupled PMOS,
* each biased at the mid-swing point where the latch flips.
vpull mid_n 0 {vpp/2}
xpull mid_n vdd 0 0 sg13_hv_nmos w=8u l=0.45u ng=2
vhold hold_p 0 {vpp/2}
xhold hold_p 0 vpp vpp sg13_hv_pmos w=0.3u l=0.5u

.ic v(xwl.lata)={vpp} v(xwl.latb)=0
* A 1e12 ohm shunt on every node lets the operating point converge at 0 C with
* slow MOS, where the storage nodes hang on an off write device alone.
.option method=gear rshunt=1e12
.save v(selb) v(wwl) v(vpp) v(vdd) i(vpull) i(vhold)
.tran 20p 12n

.control
run
echo
echo "wl_shifter: 2 ns select pulses at 2 ns and 7 ns"
let vdd_level = v(vdd)[0]
let vpp_level = v(vpp)[0]
let sel_mid = vdd_level / 2
let wwl_mid = vpp_level / 2
let wwl_lo = 0.1 * vpp_level
let wwl_hi = 0.9 * vpp_level

* Measure delays from SELB to WWL
meas tran t_sel_on when v(selb)=$&sel_mid fall=2
meas tran t_sel_off when v(selb)=$&sel_mid rise=2
meas tran t_wwl_on when v(wwl)=$&wwl_mid rise=2
meas tran t_wwl_off when v(wwl)=$&wwl_mid fall=2
let wwl_rise_delay_ns = (t_wwl_on - t_sel_on) * 1e9
let wwl_fall_delay_ns = (t_wwl_off - t_sel_off) * 1e9
let wwl_width_ns = (t_wwl_off - t_wwl_on) * 1e9
print wwl_rise_delay_ns wwl_fall_delay_ns wwl_width_ns

* Measure edges and levels
meas tran t_r10 when v(wwl)=$&wwl_lo rise=2
meas tran t_r90 when v(wwl)=$&wwl_hi rise=2
meas tran t_f90 when v(wwl)=$&wwl_hi fall=2
meas tran t_f10 when v(wwl)=$&wwl_lo fall=2
let wwl_rise_ns = (t_r90 - t_r10) * 1e9
let wwl_fall_ns = (t_f10 - t_f90) * 1e9
meas tran wwl_high find v(wwl) at=8.5n
meas tran wwl_low find v(wwl) at=11.9n
print wwl_rise_ns wwl_fall_ns wwl_high wwl_low

* Compare pull-down and hold currents
let pull_ua = -i(vpull)[0] * 1e6
let hold_ua = i(vhold)[0] * 1e6
let latch_ratio = pull_ua / hold_ua
print pull_ua hold_ua latch_ratio
* Stop here: batch mode would run the transient a second time
quit
.endc

.end
