* Clock load of a write driver

.include ../../spice/write_driver.spice

* Supply
vvdd vdd 0 {vdd}

* Swing WCLK with DIN low and then high
* The pin rises at 1 ns and falls at 3 ns in 50 ps, and again at 5 and 7 ns.
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
vdin din 0 pwl(0 0 4n 0 4.05n {vdd})
xdriver din clk wbl vdd 0 write_driver
cwbl wbl 0 60f

* Take the pin's charge over each pair of swings as an average capacitance in fF
.meas tran q_rise_0 integ i(vclk) from=0.9n to=2.9n
.meas tran q_fall_0 integ i(vclk) from=2.9n to=4.9n
.meas tran c_low param='1e15*(q_fall_0-q_rise_0)/(2*vdd)'
.meas tran q_rise_1 integ i(vclk) from=4.9n to=6.9n
.meas tran q_fall_1 integ i(vclk) from=6.9n to=8.9n
.meas tran c_high param='1e15*(q_fall_1-q_rise_1)/(2*vdd)'

* Check that WBL took the data at the second rise, and time it from WCLK
.meas tran wbl_low find v(wbl) at=4.8n
.meas tran wbl_high find v(wbl) at=6.8n
.meas tran clk_to_wbl trig v(clk) val={vdd/2} rise=2 targ v(wbl) val={vdd/2} rise=1
.meas tran clk_to_wbl_ps param='1e12*clk_to_wbl'

.option reltol=1e-4 method=gear
.tran 1p 9n
.end
