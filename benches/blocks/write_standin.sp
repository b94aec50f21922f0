* Write driver against its stand-in in the margin benches

.include ../../spice/write_driver.spice
.include ../../spice/row_decoder_margin.spice
.include ../../spice/mesogc_margin.spice

* Supply
vvdd vdd 0 {vdd}

* Clock the old data in while the next DIN arrives first
* WCLK rises 0.5 ns after the clock edge, as at slow_cold, and DIN changes
* 0.3 ns after it, so both drivers must keep the '1' taken at the second rise.
vclk clk 0 pwl(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0)
vdin din 0 pwl(0 0 4n 0 4.05n {vdd} 6.3n {vdd} 6.35n 0)
xreal din clk wbl_real vdd 0 write_driver
xstandin din clk wbl_standin vdd 0 write_driver_margin
creal wbl_real 0 60f
cstandin wbl_standin 0 60f

* Time WBL from WCLK and check the level it holds
.meas tran delay_real trig v(clk) val={vdd/2} rise=2 targ v(wbl_real) val={vdd/2} rise=1
.meas tran delay_standin trig v(clk) val={vdd/2} rise=2 targ v(wbl_standin) val={vdd/2} rise=1
.meas tran delay_error_ps param='1e12*(delay_standin-delay_real)'
.meas tran held_real find v(wbl_real) at=10n
.meas tran held_standin find v(wbl_standin) at=10n

.option reltol=1e-4 method=gear
.tran 1p 10n
.end
