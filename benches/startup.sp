* mesogc bias start-up
.include ../spice/mesogc.spice

* sense supply ramp from zero
VDDS vdds 0 pwl(0 0 {ramp_us*1u} {vdd})
VDD vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* bias and the sixteen amplifiers that load VBN, every tail leg on as in a fast read
* The meter feeds amplifier 0 alone, so its current is one tail.
XBIAS vbn vdds 0 bias
VMETER vdds vdds_meter 0
RTAIL vdds tailen 1k
RLINE vdds lines 1k
XSA0 lines lines vbn tailen tailen 0 0 dout0 vdds_meter vdd 0 sense_amp
XSA1 lines lines vbn tailen tailen 0 0 dout1 vdds vdd 0 sense_amp
XSA2 lines lines vbn tailen tailen 0 0 dout2 vdds vdd 0 sense_amp
XSA3 lines lines vbn tailen tailen 0 0 dout3 vdds vdd 0 sense_amp
XSA4 lines lines vbn tailen tailen 0 0 dout4 vdds vdd 0 sense_amp
XSA5 lines lines vbn tailen tailen 0 0 dout5 vdds vdd 0 sense_amp
XSA6 lines lines vbn tailen tailen 0 0 dout6 vdds vdd 0 sense_amp
XSA7 lines lines vbn tailen tailen 0 0 dout7 vdds vdd 0 sense_amp
XSA8 lines lines vbn tailen tailen 0 0 dout8 vdds vdd 0 sense_amp
XSA9 lines lines vbn tailen tailen 0 0 dout9 vdds vdd 0 sense_amp
XSA10 lines lines vbn tailen tailen 0 0 dout10 vdds vdd 0 sense_amp
XSA11 lines lines vbn tailen tailen 0 0 dout11 vdds vdd 0 sense_amp
XSA12 lines lines vbn tailen tailen 0 0 dout12 vdds vdd 0 sense_amp
XSA13 lines lines vbn tailen tailen 0 0 dout13 vdds vdd 0 sense_amp
XSA14 lines lines vbn tailen tailen 0 0 dout14 vdds vdd 0 sense_amp
XSA15 lines lines vbn tailen tailen 0 0 dout15 vdds vdd 0 sense_amp
XCW_VBN vbn 0 cparasitic c=24f

* run 3 us past the end of the ramp, the step capped at a two-hundredth of it
.tran 1n {ramp_us*1u+3u} 0 {ramp_us*5n+2n}
.control
run
wrdata startup.txt v(vdds) i(vmeter)
.endc
.end
