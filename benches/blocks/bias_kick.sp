* Tail switching kick on VBN with sixteen amplifiers

.include ../../spice/bias.spice
.include ../../spice/sense_amp.spice

.param edge=50p

* Supply amplifier 0 on its own source
vsup sup 0 {vdd}
vamp sup vdds_amp 0

* Bias the tails
xbias vbn sup 0 bias

* Hold the lines at VDDS
rline sup line 1k

* Turn the tails on for a fast read at 2 ns and a low-power read at 10 ns
vtailen tailen_source 0 pwl(0 0 2n 0 {2n+edge} {vdd} 4.4n {vdd} {4.4n+edge} 0 10n 0 {10n+edge} {vdd} 15n {vdd} {15n+edge} 0)
vtailf tailf_source 0 pwl(0 0 2n 0 {2n+edge} {vdd} 4.4n {vdd} {4.4n+edge} 0)
vlpq lpq_source 0 pwl(0 0 7n 0 {7n+edge} {vdd})
rtailen tailen_source tailen 50
rtailf tailf_source tailf 50
rlpq lpq_source lpq 50
rse se 0 200

* Share VBN among sixteen amplifiers
xamp0 line line vbn tailen tailf lpq se dout0 vdds_amp sup 0 sense_amp
xdout0 dout0 0 cparasitic c=20f
xamp1 line line vbn tailen tailf lpq se dout1 sup sup 0 sense_amp
xdout1 dout1 0 cparasitic c=20f
xamp2 line line vbn tailen tailf lpq se dout2 sup sup 0 sense_amp
xdout2 dout2 0 cparasitic c=20f
xamp3 line line vbn tailen tailf lpq se dout3 sup sup 0 sense_amp
xdout3 dout3 0 cparasitic c=20f
xamp4 line line vbn tailen tailf lpq se dout4 sup sup 0 sense_amp
xdout4 dout4 0 cparasitic c=20f
xamp5 line line vbn tailen tailf lpq se dout5 sup sup 0 sense_amp
xdout5 dout5 0 cparasitic c=20f
xamp6 line line vbn tailen tailf lpq se dout6 sup sup 0 sense_amp
xdout6 dout6 0 cparasitic c=20f
xamp7 line line vbn tailen tailf lpq se dout7 sup sup 0 sense_amp
xdout7 dout7 0 cparasitic c=20f
xamp8 line line vbn tailen tailf lpq se dout8 sup sup 0 sense_amp
xdout8 dout8 0 cparasitic c=20f
xamp9 line line vbn tailen tailf lpq se dout9 sup sup 0 sense_amp
xdout9 dout9 0 cparasitic c=20f
xamp10 line line vbn tailen tailf lpq se dout10 sup sup 0 sense_amp
xdout10 dout10 0 cparasitic c=20f
xamp11 line line vbn tailen tailf lpq se dout11 sup sup 0 sense_amp
xdout11 dout11 0 cparasitic c=20f
xamp12 line line vbn tailen tailf lpq se dout12 sup sup 0 sense_amp
xdout12 dout12 0 cparasitic c=20f
xamp13 line line vbn tailen tailf lpq se dout13 sup sup 0 sense_amp
xdout13 dout13 0 cparasitic c=20f
xamp14 line line vbn tailen tailf lpq se dout14 sup sup 0 sense_amp
xdout14 dout14 0 cparasitic c=20f
xamp15 line line vbn tailen tailf lpq se dout15 sup sup 0 sense_amp
xdout15 dout15 0 cparasitic c=20f

.option method=gear reltol=1e-4
.save v(vbn) i(vamp)
.control
echo "bias_kick: sixteen amplifiers switch their tails, fast then low-power"
tran 20p 16n
meas tran vbn_idle find v(vbn) at=1.9n
meas tran vbn_peak_fast max v(vbn) from=2n to=4n
meas tran vbn_se_fast find v(vbn) at=3.1n
meas tran vbn_peak_low max v(vbn) from=10n to=12n
meas tran vbn_se_low find v(vbn) at=13n
meas tran tail_se_fast find i(vamp) at=3.1n
meas tran tail_se_low find i(vamp) at=13n
meas tran tail_end_low find i(vamp) at=14.9n
let kick_peak_fast = vbn_peak_fast - vbn_idle
let kick_se_fast = vbn_se_fast - vbn_idle
let kick_peak_low = vbn_peak_low - vbn_idle
let kick_se_low = vbn_se_low - vbn_idle
let leg_se_fast = tail_se_fast/4
print kick_peak_fast kick_se_fast kick_peak_low kick_se_low leg_se_fast tail_se_low tail_end_low
.endc

.end
