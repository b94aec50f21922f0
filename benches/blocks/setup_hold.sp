* Input register set-up and hold

.include ../../spice/control.spice
.include ../../spice/write_driver.spice

.param tr=100p
.param a_old=0 a_new=0 t_a=5n
.param r_old=1 r_new=1 t_r=5n
.param w_first=0 w_second=0
.param d_old=0 d_new=0 t_d=5n

* Estimated loads
* AQ carries its 10 fF wire and about three predecoder gates. The control's
* timing outputs get the loads of the control testbench, and WBL its 14 fF
* wire and sixteen write-device drains.
.param c_aq=14f c_wbl=22f c_rtbl=8f
.param c_se=150f c_tailen=60f c_tailf=150f c_lpq=100f c_preb=100f c_rp=30f c_wp=30f

* Clock input of one of the other fifteen write drivers
.subckt wclk_load wclk vdd vss
xn out wclk vss vss sg13_lv_nmos w=0.3u l=0.13u
xp out wclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends wclk_load

vvdd vdd 0 {vdd}

* Drive the inputs through 200 ohm
* CLK rises at 5 ns (edge 1, old values) and 10 ns (edge 2, under test). The
* input under test changes at 10 ns plus its t_ parameter, the others hold,
* and WEN changes 0.3 ns after edge 1 as in the macro testbenches.
vclk clk_in 0 pulse(0 {vdd} 5n {tr} {tr} 2.4n 5n)
va0 a0_in 0 pwl(0 {a_old*vdd} {10n+t_a} {a_old*vdd} {10n+t_a+tr} {a_new*vdd})
vren ren_in 0 pwl(0 {r_old*vdd} {10n+t_r} {r_old*vdd} {10n+t_r+tr} {r_new*vdd})
vwen wen_in 0 pwl(0 {w_first*vdd} 5.3n {w_first*vdd} {5.3n+tr} {w_second*vdd})
vdin din_in 0 pwl(0 {d_old*vdd} {10n+t_d} {d_old*vdd} {10n+t_d+tr} {d_new*vdd})
rclk clk_in clk 200
ra0 a0_in a0 200
rren ren_in ren 200
rwen wen_in wen 200
rdin din_in din 200
ra1 a1 0 200
ra2 a2 0 200
ra3 a3 0 200
rlp lp 0 200

* Control and one write driver
xc clk ren wen lp a0 a1 a2 a3 rtbl rtwlb aq0 aq1 aq2 aq3 rp wp tailen tailf lpq preb prebf se wclk vdd 0 control
xw din wclk wbl vdd 0 write_driver

* Load the outputs
xaq0 aq0 0 cparasitic c={c_aq}
xaq1 aq1 0 cparasitic c={c_aq}
xaq2 aq2 0 cparasitic c={c_aq}
xaq3 aq3 0 cparasitic c={c_aq}
xrp rp 0 cparasitic c={c_rp}
xwp wp 0 cparasitic c={c_wp}
xtailen tailen 0 cparasitic c={c_tailen}
xtailf tailf 0 cparasitic c={c_tailf}
xlpq lpq 0 cparasitic c={c_lpq}
xpreb preb 0 cparasitic c={c_preb}
xprebf prebf 0 cparasitic c={c_preb}
xse se 0 cparasitic c={c_se}
xwbl wbl 0 cparasitic c={c_wbl}
xwl1 wclk vdd 0 wclk_load
xwl2 wclk vdd 0 wclk_load
xwl3 wclk vdd 0 wclk_load
xwl4 wclk vdd 0 wclk_load
xwl5 wclk vdd 0 wclk_load
xwl6 wclk vdd 0 wclk_load
xwl7 wclk vdd 0 wclk_load
xwl8 wclk vdd 0 wclk_load
xwl9 wclk vdd 0 wclk_load
xwl10 wclk vdd 0 wclk_load
xwl11 wclk vdd 0 wclk_load
xwl12 wclk vdd 0 wclk_load
xwl13 wclk vdd 0 wclk_load
xwl14 wclk vdd 0 wclk_load
xwl15 wclk vdd 0 wclk_load

* Hold the timing bitline up
* The read pulse then lasts until the read ends, which the registers never see.
xpt rtbl preb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrtbl rtbl 0 cparasitic c={c_rtbl}
* The replica wordline idles high, as its driver holds it
rrtwlb rtwlb vdd 200

* Start from zero with the busy latch clear
* The operating point needs source stepping here and costs as much as a run,
* so each run starts with uic and edge 1 sets every register.
.ic v(xc.busy)=0 v(xc.busyb)={vdd}
.option method=gear reltol=1e-4 noinit
.save v(vdd) v(clk) v(aq0) v(xc.rq) v(wbl) v(wclk)
.tran 50p 12.4n 0 200p uic

.control
set steps = 7
let vdd_level = 0
let half = 0

* Search each input in both directions
foreach case 1 2 3 4 5 6

  * Set the case's levels
  * An address bit is taken on reads, DIN on writes. REN rises from a write
  * into a read and falls from a read into a write, so that WEN keeps the
  * clock running in the falling case and the register alone is seen.
  alterparam t_a=5n
  alterparam t_r=5n
  alterparam t_d=5n
  alterparam a_old=0
  alterparam a_new=0
  alterparam r_old=1
  alterparam r_new=1
  alterparam w_first=0
  alterparam w_second=0
  alterparam d_old=0
  alterparam d_new=0
  set extra = 0
  if $case = 1
    set name = a0_rise
    set time = t_a
    set node = aq0
    alterparam a_new=1
    set old = 0
  end
  if $case = 2
    set name = a0_fall
    set time = t_a
    set node = aq0
    alterparam a_old=1
    set old = 1
  end
  if $case = 3
    set name = ren_rise
    set time = t_r
    set node = xc.rq
    alterparam r_old=0
    alterparam w_first=1
    set old = 0
  end
  if $case = 4
    set name = ren_fall
    set time = t_r
    set node = xc.rq
    alterparam r_new=0
    alterparam w_second=1
    set extra = 1
    set old = 1
  end
  if $case = 5
    set name = din_rise
    set time = t_d
    set node = wbl
    alterparam r_old=0
    alterparam r_new=0
    alterparam w_first=1
    alterparam w_second=1
    alterparam d_new=1
    set old = 0
  end
  if $case = 6
    set name = din_fall
    set time = t_d
    set node = wbl
    alterparam r_old=0
    alterparam r_new=0
    alterparam w_first=1
    alterparam w_second=1
    alterparam d_old=1
    set old = 1
  end

  * Time the output with the input changed well before the edge
  alterparam $time=-3n
  reset
  tran 50p 12.4n 0 200p uic
  let vdd_level = v(vdd)[0]
  let half = vdd_level / 2
  let t_clk = 0
  let t_out = 0
  meas tran t_clk when v(clk)=$&half rise=2
  meas tran t_out when v($node)=$&half cross=last from=9.9n to=12.3n
  let reference = t_out - t_clk
  set reference = "$&reference"
  destroy all

  * Bisect the latest change that is still taken
  * A change is taken when the output ends at the new level no more than 10 %
  * later than in the reference run. The crossing is measured only where the
  * output crosses, because a failed measure keeps its old value and prints an
  * error.
  set low = -1.5e-9
  set high = 0.5e-9
  repeat $steps
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam $time=$middle
    reset
    tran 50p 12.4n 0 200p uic
    let half = v(vdd)[0] / 2
    let t_clk = 0
    let t_out = 0
    meas tran t_clk when v(clk)=$&half rise=2
    meas tran out_end find v($node) at=12.3n
    meas tran out_max max v($node) from=9.9n to=12.3n
    meas tran out_min min v($node) from=9.9n to=12.3n
    if (out_max gt half) & (out_min lt half)
      meas tran t_out when v($node)=$&half cross=last from=9.9n to=12.3n
    end
    let delay = t_out - t_clk
    let level = out_end / v(vdd)[0]
    let taken = (delay gt 0) & (delay le 1.1 * $reference) & (abs(level - (1 - $old)) lt 0.1)
    if taken
      set low = $middle
    else
      set high = $middle
    end
    destroy all
  end
  let setup_{$name}_ps = -$low * 1e12
  let setup_{$name}_found = ($low gt -1.5e-9) & ($high lt 0.5e-9)

  * Bisect the earliest change that leaves the old value alone
  * The old value stands when the output never moves 10 % of VDD from it.
  * When REN falls into a write, WCLK must not pulse either.
  set low = -0.5e-9
  set high = 1.5e-9
  repeat $steps
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam $time=$middle
    reset
    tran 50p 12.4n 0 200p uic
    let vdd_level = v(vdd)[0]
    meas tran out_max max v($node) from=9.9n to=12.3n
    meas tran out_min min v($node) from=9.9n to=12.3n
    if $old = 1
      let kept = out_min gt 0.9 * vdd_level
    else
      let kept = out_max lt 0.1 * vdd_level
    end
    if $extra = 1
      meas tran clock_max max v(wclk) from=9.9n to=12.3n
      let kept = kept & (clock_max lt 0.1 * vdd_level)
    end
    if kept
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let hold_{$name}_ps = $high * 1e12
  let hold_{$name}_found = ($low gt -0.5e-9) & ($high lt 1.5e-9)
  let reference_{$name}_ps = $reference * 1e12
  echo "setup_hold: $name on $node, reference delay $reference s"
  print setup_{$name}_ps hold_{$name}_ps setup_{$name}_found hold_{$name}_found
end
.endc

.end
