* Bias start-up and tail current

.include ../../spice/bias.spice
.include ../../spice/sense_amp.spice

.param tramp_fast=0.1u tramp_slow=100u
.param tend={tramp_slow+10u}

* Ramp two copies, one per supply slope
vsup_fast sup_fast 0 pwl(0 0 10n 0 {10n+tramp_fast} {vdd})
vsup_slow sup_slow 0 pwl(0 0 10n 0 {10n+tramp_slow} {vdd})

* Build the fast-ramp copy
vbias_fast sup_fast vdds_bias_fast 0
vamp_fast sup_fast vdds_amp_fast 0
xbias_fast vbn_fast vdds_bias_fast 0 bias
rline_fast sup_fast line_fast 1k
ren_fast sup_fast en_fast 200
rlpq_fast lpq_fast 0 200
rse_fast se_fast 0 200
xamp_fast line_fast line_fast vbn_fast en_fast en_fast lpq_fast se_fast dout_fast vdds_amp_fast sup_fast 0 sense_amp
xdout_fast dout_fast 0 cparasitic c=20f

* Build the slow-ramp copy
vbias_slow sup_slow vdds_bias_slow 0
vamp_slow sup_slow vdds_amp_slow 0
xbias_slow vbn_slow vdds_bias_slow 0 bias
rline_slow sup_slow line_slow 1k
ren_slow sup_slow en_slow 200
rlpq_slow lpq_slow 0 200
rse_slow se_slow 0 200
xamp_slow line_slow line_slow vbn_slow en_slow en_slow lpq_slow se_slow dout_slow vdds_amp_slow sup_slow 0 sense_amp
xdout_slow dout_slow 0 cparasitic c=20f

.option method=gear reltol=1e-4
.save v(sup_fast) v(sup_slow) i(vamp_fast) i(vamp_slow) i(vbias_fast) i(vbias_slow) v(vbn_slow)
.save @n.xbias_slow.xmtrickle.nsg13_lv_pmos[ids] @n.xbias_slow.xminject.nsg13_lv_nmos[ids]
.csparam vdd={vdd}
.csparam ramp_end_fast={10n+tramp_fast}
.csparam ramp_end_slow={10n+tramp_slow}
.csparam tend={tend}
.csparam tlast={tend-1u}

.control
echo "bias: ramping VDDS in 0.1 us and 100 us"
tran 10n $&tend 0 50n

* Average the final values over the last microsecond
meas tran amp_fast avg i(vamp_fast) from=$&tlast to=$&tend
meas tran amp_slow avg i(vamp_slow) from=$&tlast to=$&tend
meas tran bias_fast avg i(vbias_fast) from=$&tlast to=$&tend
meas tran bias_slow avg i(vbias_slow) from=$&tlast to=$&tend
meas tran vbn_final avg v(vbn_slow) from=$&tlast to=$&tend
meas tran trickle avg @n.xbias_slow.xmtrickle.nsg13_lv_pmos[ids] from=$&tlast to=$&tend
meas tran inject avg @n.xbias_slow.xminject.nsg13_lv_nmos[ids] from=$&tlast to=$&tend
let leg_fast = amp_fast/4
let leg_slow = amp_slow/4

* Time the settling from 90 % VDDS to within 5 % of the final tail current
let level90 = 0.9*vdd
meas tran t90_fast when v(sup_fast)=$&level90 rise=1
meas tran t90_slow when v(sup_slow)=$&level90 rise=1
let low_fast = 0.95*amp_fast
let low_slow = 0.95*amp_slow
meas tran in_fast when i(vamp_fast)=$&low_fast cross=last
meas tran in_slow when i(vamp_slow)=$&low_slow cross=last
let settle_fast = in_fast - t90_fast
let settle_slow = in_slow - t90_slow
meas tran peak_fast max i(vamp_fast) from=$&ramp_end_fast to=$&tend
meas tran peak_slow max i(vamp_slow) from=$&ramp_end_slow to=$&tend
let overshoot_fast = peak_fast/amp_fast - 1
let overshoot_slow = peak_slow/amp_slow - 1

echo "bias: a negative settle time means the tail current was within 5 % before VDDS reached 90 %"
print leg_fast leg_slow bias_fast bias_slow vbn_final trickle inject
print settle_fast settle_slow overshoot_fast overshoot_slow
.endc

.end
