* Sense amplifier input offset, Monte Carlo mismatch

.include ../../spice/bias.spice
.include ../../spice/sense_amp.spice

.param level=40m span=30m tramp=80n

* Supply everything from one source
vsup sup 0 {vdd}

* Bias the tails
xbias vbn sup 0 bias

* Sweep RBL from 30 mV above RREF to 30 mV below while SE fires every 2 ns
vbl bl_source 0 pwl(0 {vdd-level+span} 1n {vdd-level+span} {1n+tramp} {vdd-level-span})
vref ref_source 0 {vdd-level}
rbl bl_source rbl 100
xcbl rbl 0 cap_cmim w=20u l=20u
rref ref_source rref 100
xcref rref 0 cap_cmim w=20u l=20u
vse se_source 0 pulse(0 {vdd} 1.5n 50p 50p 0.8n 2n)
rse se_source se 20

* Hold the tails on
ron sup on 200
roff off 0 200

* Draw twenty amplifiers per mode, each with its own mismatch
xfast0 rbl rref vbn on on off se dout_fast0 sup sup 0 sense_amp
xcfast0 dout_fast0 0 cparasitic c=20f
xfast1 rbl rref vbn on on off se dout_fast1 sup sup 0 sense_amp
xcfast1 dout_fast1 0 cparasitic c=20f
xfast2 rbl rref vbn on on off se dout_fast2 sup sup 0 sense_amp
xcfast2 dout_fast2 0 cparasitic c=20f
xfast3 rbl rref vbn on on off se dout_fast3 sup sup 0 sense_amp
xcfast3 dout_fast3 0 cparasitic c=20f
xfast4 rbl rref vbn on on off se dout_fast4 sup sup 0 sense_amp
xcfast4 dout_fast4 0 cparasitic c=20f
xfast5 rbl rref vbn on on off se dout_fast5 sup sup 0 sense_amp
xcfast5 dout_fast5 0 cparasitic c=20f
xfast6 rbl rref vbn on on off se dout_fast6 sup sup 0 sense_amp
xcfast6 dout_fast6 0 cparasitic c=20f
xfast7 rbl rref vbn on on off se dout_fast7 sup sup 0 sense_amp
xcfast7 dout_fast7 0 cparasitic c=20f
xfast8 rbl rref vbn on on off se dout_fast8 sup sup 0 sense_amp
xcfast8 dout_fast8 0 cparasitic c=20f
xfast9 rbl rref vbn on on off se dout_fast9 sup sup 0 sense_amp
xcfast9 dout_fast9 0 cparasitic c=20f
xfast10 rbl rref vbn on on off se dout_fast10 sup sup 0 sense_amp
xcfast10 dout_fast10 0 cparasitic c=20f
xfast11 rbl rref vbn on on off se dout_fast11 sup sup 0 sense_amp
xcfast11 dout_fast11 0 cparasitic c=20f
xfast12 rbl rref vbn on on off se dout_fast12 sup sup 0 sense_amp
xcfast12 dout_fast12 0 cparasitic c=20f
xfast13 rbl rref vbn on on off se dout_fast13 sup sup 0 sense_amp
xcfast13 dout_fast13 0 cparasitic c=20f
xfast14 rbl rref vbn on on off se dout_fast14 sup sup 0 sense_amp
xcfast14 dout_fast14 0 cparasitic c=20f
xfast15 rbl rref vbn on on off se dout_fast15 sup sup 0 sense_amp
xcfast15 dout_fast15 0 cparasitic c=20f
xfast16 rbl rref vbn on on off se dout_fast16 sup sup 0 sense_amp
xcfast16 dout_fast16 0 cparasitic c=20f
xfast17 rbl rref vbn on on off se dout_fast17 sup sup 0 sense_amp
xcfast17 dout_fast17 0 cparasitic c=20f
xfast18 rbl rref vbn on on off se dout_fast18 sup sup 0 sense_amp
xcfast18 dout_fast18 0 cparasitic c=20f
xfast19 rbl rref vbn on on off se dout_fast19 sup sup 0 sense_amp
xcfast19 dout_fast19 0 cparasitic c=20f
xlow0 rbl rref vbn on off on se dout_low0 sup sup 0 sense_amp
xclow0 dout_low0 0 cparasitic c=20f
xlow1 rbl rref vbn on off on se dout_low1 sup sup 0 sense_amp
xclow1 dout_low1 0 cparasitic c=20f
xlow2 rbl rref vbn on off on se dout_low2 sup sup 0 sense_amp
xclow2 dout_low2 0 cparasitic c=20f
xlow3 rbl rref vbn on off on se dout_low3 sup sup 0 sense_amp
xclow3 dout_low3 0 cparasitic c=20f
xlow4 rbl rref vbn on off on se dout_low4 sup sup 0 sense_amp
xclow4 dout_low4 0 cparasitic c=20f
xlow5 rbl rref vbn on off on se dout_low5 sup sup 0 sense_amp
xclow5 dout_low5 0 cparasitic c=20f
xlow6 rbl rref vbn on off on se dout_low6 sup sup 0 sense_amp
xclow6 dout_low6 0 cparasitic c=20f
xlow7 rbl rref vbn on off on se dout_low7 sup sup 0 sense_amp
xclow7 dout_low7 0 cparasitic c=20f
xlow8 rbl rref vbn on off on se dout_low8 sup sup 0 sense_amp
xclow8 dout_low8 0 cparasitic c=20f
xlow9 rbl rref vbn on off on se dout_low9 sup sup 0 sense_amp
xclow9 dout_low9 0 cparasitic c=20f
xlow10 rbl rref vbn on off on se dout_low10 sup sup 0 sense_amp
xclow10 dout_low10 0 cparasitic c=20f
xlow11 rbl rref vbn on off on se dout_low11 sup sup 0 sense_amp
xclow11 dout_low11 0 cparasitic c=20f
xlow12 rbl rref vbn on off on se dout_low12 sup sup 0 sense_amp
xclow12 dout_low12 0 cparasitic c=20f
xlow13 rbl rref vbn on off on se dout_low13 sup sup 0 sense_amp
xclow13 dout_low13 0 cparasitic c=20f
xlow14 rbl rref vbn on off on se dout_low14 sup sup 0 sense_amp
xclow14 dout_low14 0 cparasitic c=20f
xlow15 rbl rref vbn on off on se dout_low15 sup sup 0 sense_amp
xclow15 dout_low15 0 cparasitic c=20f
xlow16 rbl rref vbn on off on se dout_low16 sup sup 0 sense_amp
xclow16 dout_low16 0 cparasitic c=20f
xlow17 rbl rref vbn on off on se dout_low17 sup sup 0 sense_amp
xclow17 dout_low17 0 cparasitic c=20f
xlow18 rbl rref vbn on off on se dout_low18 sup sup 0 sense_amp
xclow18 dout_low18 0 cparasitic c=20f
xlow19 rbl rref vbn on off on se dout_low19 sup sup 0 sense_amp
xclow19 dout_low19 0 cparasitic c=20f

.ic v(xfast0.q)=0 v(xfast0.qn)={vdd} v(xfast1.q)=0 v(xfast1.qn)={vdd} v(xfast2.q)=0 v(xfast2.qn)={vdd} v(xfast3.q)=0 v(xfast3.qn)={vdd} v(xfast4.q)=0 v(xfast4.qn)={vdd} v(xfast5.q)=0 v(xfast5.qn)={vdd} v(xfast6.q)=0 v(xfast6.qn)={vdd} v(xfast7.q)=0 v(xfast7.qn)={vdd} v(xfast8.q)=0 v(xfast8.qn)={vdd} v(xfast9.q)=0 v(xfast9.qn)={vdd} v(xfast10.q)=0 v(xfast10.qn)={vdd} v(xfast11.q)=0 v(xfast11.qn)={vdd} v(xfast12.q)=0 v(xfast12.qn)={vdd} v(xfast13.q)=0 v(xfast13.qn)={vdd} v(xfast14.q)=0 v(xfast14.qn)={vdd} v(xfast15.q)=0 v(xfast15.qn)={vdd} v(xfast16.q)=0 v(xfast16.qn)={vdd} v(xfast17.q)=0 v(xfast17.qn)={vdd} v(xfast18.q)=0 v(xfast18.qn)={vdd} v(xfast19.q)=0 v(xfast19.qn)={vdd}
.ic v(xlow0.q)=0 v(xlow0.qn)={vdd} v(xlow1.q)=0 v(xlow1.qn)={vdd} v(xlow2.q)=0 v(xlow2.qn)={vdd} v(xlow3.q)=0 v(xlow3.qn)={vdd} v(xlow4.q)=0 v(xlow4.qn)={vdd} v(xlow5.q)=0 v(xlow5.qn)={vdd} v(xlow6.q)=0 v(xlow6.qn)={vdd} v(xlow7.q)=0 v(xlow7.qn)={vdd} v(xlow8.q)=0 v(xlow8.qn)={vdd} v(xlow9.q)=0 v(xlow9.qn)={vdd} v(xlow10.q)=0 v(xlow10.qn)={vdd} v(xlow11.q)=0 v(xlow11.qn)={vdd} v(xlow12.q)=0 v(xlow12.qn)={vdd} v(xlow13.q)=0 v(xlow13.qn)={vdd} v(xlow14.q)=0 v(xlow14.qn)={vdd} v(xlow15.q)=0 v(xlow15.qn)={vdd} v(xlow16.q)=0 v(xlow16.qn)={vdd} v(xlow17.q)=0 v(xlow17.qn)={vdd} v(xlow18.q)=0 v(xlow18.qn)={vdd} v(xlow19.q)=0 v(xlow19.qn)={vdd}

.option method=gear reltol=1e-4 seed=17
.save v(rbl) v(rref) v(dout_fast0) v(dout_fast1) v(dout_fast2) v(dout_fast3) v(dout_fast4) v(dout_fast5) v(dout_fast6) v(dout_fast7) v(dout_fast8) v(dout_fast9) v(dout_fast10) v(dout_fast11) v(dout_fast12) v(dout_fast13) v(dout_fast14) v(dout_fast15) v(dout_fast16) v(dout_fast17) v(dout_fast18) v(dout_fast19) v(dout_low0) v(dout_low1) v(dout_low2) v(dout_low3) v(dout_low4) v(dout_low5) v(dout_low6) v(dout_low7) v(dout_low8) v(dout_low9) v(dout_low10) v(dout_low11) v(dout_low12) v(dout_low13) v(dout_low14) v(dout_low15) v(dout_low16) v(dout_low17) v(dout_low18) v(dout_low19)
.csparam vdd={vdd}
.csparam span={span}
.csparam tramp={tramp}

.control
echo "sense_amp_offset: twenty amplifiers per mode, RBL swept across RREF"
tran 50p 82n

* Take the offset as RREF minus RBL where DOUT first turns to 1
let half = vdd/2
let sum_fast = 0
let square_fast = 0
let missed_fast = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let flip = -1
  meas tran flip when v(dout_fast$unit)=$&half rise=1
  if flip < 0
    let missed_fast = missed_fast + 1
  else
    let offset = 2*span*(flip - 1n)/tramp - span
    let sum_fast = sum_fast + offset
    let square_fast = square_fast + offset*offset
  end
end
let mean_fast = sum_fast/20
let sigma_fast = sqrt(square_fast/20 - mean_fast*mean_fast)
let sum_low = 0
let square_low = 0
let missed_low = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let flip = -1
  meas tran flip when v(dout_low$unit)=$&half rise=1
  if flip < 0
    let missed_low = missed_low + 1
  else
    let offset = 2*span*(flip - 1n)/tramp - span
    let sum_low = sum_low + offset
    let square_low = square_low + offset*offset
  end
end
let mean_low = sum_low/20
let sigma_low = sqrt(square_low/20 - mean_low*mean_low)
echo "sense_amp_offset: the SE period quantizes each offset to 1.5 mV"
print mean_fast sigma_fast missed_fast mean_low sigma_low missed_low
.endc

.end
