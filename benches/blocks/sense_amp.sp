* Sense amplifier reads in both modes

.include ../../spice/bias.spice
.include ../../spice/sense_amp.spice

.param ref_step=40m bl_step=80m
.param edge=50p

* Split the supplies to measure each charge
vsup sup 0 {vdd}
vbias sup vdds_bias 0
vamp sup vdds_amp 0
vcore sup vdd_core 0

* Bias the tails
xbias vbn vdds_bias 0 bias

* Move the read lines
* A '1' read moves RBL twice as far as RREF, and a '0' read leaves RBL at VDDS.
vbl bl_source 0 pwl(0 {vdd}
+ 2.5n {vdd} 2.9n {vdd-bl_step} 4.2n {vdd-bl_step} 4.5n {vdd}
+ 13.5n {vdd} 15n {vdd-bl_step} 17.6n {vdd-bl_step} 17.9n {vdd})
vref ref_source 0 pwl(0 {vdd}
+ 2.5n {vdd} 2.9n {vdd-ref_step} 4.2n {vdd-ref_step} 4.5n {vdd}
+ 7.5n {vdd} 7.9n {vdd-ref_step} 9.2n {vdd-ref_step} 9.5n {vdd}
+ 13.5n {vdd} 15n {vdd-ref_step} 17.6n {vdd-ref_step} 17.9n {vdd}
+ 28.5n {vdd} 30n {vdd-ref_step} 32.6n {vdd-ref_step} 32.9n {vdd})
rbl bl_source rbl 3k
xcbl rbl 0 cparasitic c=30f
rref ref_source rref 150
xcref rref 0 cap_cmim w=20u l=20u

* Run two fast reads every 5 ns, then two low-power reads every 15 ns
vtailen tailen_source 0 pwl(0 0
+ 2n 0 {2n+edge} {vdd} 4.4n {vdd} {4.4n+edge} 0
+ 7n 0 {7n+edge} {vdd} 9.4n {vdd} {9.4n+edge} 0
+ 13n 0 {13n+edge} {vdd} 18n {vdd} {18n+edge} 0
+ 28n 0 {28n+edge} {vdd} 33n {vdd} {33n+edge} 0)
vtailf tailf_source 0 pwl(0 0
+ 2n 0 {2n+edge} {vdd} 4.4n {vdd} {4.4n+edge} 0
+ 7n 0 {7n+edge} {vdd} 9.4n {vdd} {9.4n+edge} 0)
vlpq lpq_source 0 pwl(0 0 11n 0 {11n+edge} {vdd})
vse se_source 0 pwl(0 0
+ 3.1n 0 {3.1n+edge} {vdd} 4.1n {vdd} {4.1n+edge} 0
+ 8.1n 0 {8.1n+edge} {vdd} 9.1n {vdd} {9.1n+edge} 0
+ 16n 0 {16n+edge} {vdd} 17.5n {vdd} {17.5n+edge} 0
+ 31n 0 {31n+edge} {vdd} 32.5n {vdd} {32.5n+edge} 0)
rtailen tailen_source tailen 200
rtailf tailf_source tailf 200
rlpq lpq_source lpq 200
rse se_source se 200

* Load the amplifier under test like the macro pin
xamp rbl rref vbn tailen tailf lpq se dout vdds_amp vdd_core 0 sense_amp
xdout dout 0 cparasitic c=20f
* Start the output latch at 0
.ic v(xamp.q)=0 v(xamp.qn)={vdd}

* Hold one static copy per mode for the saturation and gain checks
vshift sup static_line 0
rstatic static_line static_in 1k
vdiff static_ref static_in 0
rstatic_on sup static_on 200
rstatic_off static_off 0 200
xfast static_in static_ref vbn static_on static_on static_off static_off dout_fast sup sup 0 sense_amp
xlow static_in static_ref vbn static_on static_off static_on static_off dout_low sup sup 0 sense_amp

* A 1e12 ohm shunt on every node lets the operating point start clean, where
* the bias resistor's inner nodes made the first matrix singular.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(rbl) v(rref) v(se) v(dout) v(xamp.out_bl) v(xamp.out_ref) i(vamp) i(vcore) i(vbias)
.save v(xfast.out_bl) v(xfast.out_ref) v(xlow.out_bl) v(xlow.out_ref)
.save @n.xfast.xminp.nsg13_lv_nmos[vsat] @n.xlow.xminp.nsg13_lv_nmos[vsat]
.save @n.xfast.xminp.nsg13_lv_nmos[gm] @n.xfast.xminp.nsg13_lv_nmos[ids]
.save @n.xlow.xminp.nsg13_lv_nmos[gm] @n.xlow.xminp.nsg13_lv_nmos[ids]
.csparam vdd={vdd}

.control
echo "sense_amp: pair bias with both lines from VDDS down to VDDS - 0.25 V"
dc vshift 0 0.25 0.05
meas dc sat_fast_top find @n.xfast.xminp.nsg13_lv_nmos[vsat] at=0
meas dc sat_fast_low find @n.xfast.xminp.nsg13_lv_nmos[vsat] at=0.25
meas dc sat_low_top find @n.xlow.xminp.nsg13_lv_nmos[vsat] at=0
meas dc sat_low_low find @n.xlow.xminp.nsg13_lv_nmos[vsat] at=0.25
meas dc gm_fast find @n.xfast.xminp.nsg13_lv_nmos[gm] at=0
meas dc id_fast find @n.xfast.xminp.nsg13_lv_nmos[ids] at=0
meas dc gm_low find @n.xlow.xminp.nsg13_lv_nmos[gm] at=0
meas dc id_low find @n.xlow.xminp.nsg13_lv_nmos[ids] at=0
let gmid_fast = gm_fast/id_fast
let gmid_low = gm_low/id_low
print gmid_fast gmid_low id_fast id_low
print sat_fast_top sat_fast_low sat_low_top sat_low_low

echo "sense_amp: static gain with RBL 10 mV either side of RREF"
dc vdiff -10m 10m 20m
let split_fast = v(xfast.out_bl)-v(xfast.out_ref)
let split_low = v(xlow.out_bl)-v(xlow.out_ref)
let dc_gain_fast = (split_fast[1]-split_fast[0])/20e-3
let dc_gain_low = (split_low[1]-split_low[0])/20e-3
print dc_gain_fast dc_gain_low

echo "sense_amp: reads fast 1, fast 0, low-power 1, low-power 0"
tran 20p 43n

* Decisions just before the next read
meas tran dout_fast_one find v(dout) at=6.9n
meas tran dout_fast_zero find v(dout) at=12.9n
meas tran dout_low_one find v(dout) at=27.9n
meas tran dout_low_zero find v(dout) at=42.9n
let half = vdd/2
let bit_fast_one = floor(dout_fast_one/vdd + 0.5)
let bit_fast_zero = floor(dout_fast_zero/vdd + 0.5)
let bit_low_one = floor(dout_low_one/vdd + 0.5)
let bit_low_zero = floor(dout_low_zero/vdd + 0.5)
print bit_fast_one bit_fast_zero bit_low_one bit_low_zero

* Preamplifier gain and common mode 20 ps before SE
let gain_probe = (v(xamp.out_bl)-v(xamp.out_ref))/(v(rref)-v(rbl)+1e-9)
let cm_probe = (v(xamp.out_bl)+v(xamp.out_ref))/2
meas tran gain_fast_one find gain_probe at=3.08n
meas tran gain_fast_zero find gain_probe at=8.08n
meas tran gain_low_one find gain_probe at=15.98n
meas tran gain_low_zero find gain_probe at=30.98n
meas tran cm_fast find cm_probe at=3.08n
meas tran cm_low find cm_probe at=15.98n
let drop_fast = vdd - cm_fast
let drop_low = vdd - cm_low
print gain_fast_one gain_fast_zero gain_low_one gain_low_zero cm_fast cm_low drop_fast drop_low

* SE to DOUT at half supply
meas tran delay_fast_one trig v(se) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran delay_fast_zero trig v(se) val=$&half rise=2 targ v(dout) val=$&half fall=1
meas tran delay_low_one trig v(se) val=$&half rise=3 targ v(dout) val=$&half rise=2
meas tran delay_low_zero trig v(se) val=$&half rise=4 targ v(dout) val=$&half fall=2
print delay_fast_one delay_fast_zero delay_low_one delay_low_zero

* Charge per read window
meas tran charge_fast_one integ i(vamp) from=2n to=7n
meas tran charge_fast_zero integ i(vamp) from=7n to=12n
meas tran charge_low_one integ i(vamp) from=13n to=28n
meas tran charge_low_zero integ i(vamp) from=28n to=43n
meas tran core_fast_one integ i(vcore) from=2n to=7n
meas tran core_low_one integ i(vcore) from=13n to=28n
meas tran bias_current avg i(vbias) from=2n to=43n
print charge_fast_one charge_fast_zero charge_low_one charge_low_zero core_fast_one core_low_one bias_current

* Sixteen amplifiers and the bias, low-power read average over fast read average
let sense_fast = (16*charge_fast_one/5e-9) + bias_current
let sense_low = (16*charge_low_one/15e-9) + bias_current
let low_to_fast = sense_low/sense_fast
print sense_fast sense_low low_to_fast
.endc

.end
