* Input load of a decoder gate on an idle row

.include ../../spice/row_decoder.spice

* Supply
vvdd vdd 0 {vdd}

* Swing one pin of each gate with B low, as on every row outside the addressed group
* The pin rises at 1 ns and falls at 3 ns in 50 ps, and the gate's output stays high.
vpin_a pin_a 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_a pin_a 0 0 out_a vdd 0 dec_nand3
vpin_b pin_b 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_b 0 pin_b 0 out_b vdd 0 dec_nand3
vpin_c pin_c 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_c 0 0 pin_c out_c vdd 0 dec_nand3

* Swing the C pin with A high, as on a row that shares the selected low predecode
vpin_ca pin_ca 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_ca vdd 0 pin_ca out_ca vdd 0 dec_nand3

* The same pins of the read driver's select NAND
vpin_ra pin_ra 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_ra pin_ra 0 0 out_ra vdd 0 dec_rwl_nand
vpin_rb pin_rb 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_rb 0 pin_rb 0 out_rb vdd 0 dec_rwl_nand
vpin_rc pin_rc 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xgate_rc 0 0 pin_rc out_rc vdd 0 dec_rwl_nand

* Take each pin's charge over both swings as an average capacitance in fF
.meas tran q_rise_a integ i(vpin_a) from=0.9n to=2.9n
.meas tran q_fall_a integ i(vpin_a) from=2.9n to=4.9n
.meas tran c_a param='1e15*(q_fall_a-q_rise_a)/(2*vdd)'
.meas tran q_rise_b integ i(vpin_b) from=0.9n to=2.9n
.meas tran q_fall_b integ i(vpin_b) from=2.9n to=4.9n
.meas tran c_b param='1e15*(q_fall_b-q_rise_b)/(2*vdd)'
.meas tran q_rise_c integ i(vpin_c) from=0.9n to=2.9n
.meas tran q_fall_c integ i(vpin_c) from=2.9n to=4.9n
.meas tran c_c param='1e15*(q_fall_c-q_rise_c)/(2*vdd)'
.meas tran q_rise_ca integ i(vpin_ca) from=0.9n to=2.9n
.meas tran q_fall_ca integ i(vpin_ca) from=2.9n to=4.9n
.meas tran c_ca param='1e15*(q_fall_ca-q_rise_ca)/(2*vdd)'
.meas tran q_rise_ra integ i(vpin_ra) from=0.9n to=2.9n
.meas tran q_fall_ra integ i(vpin_ra) from=2.9n to=4.9n
.meas tran c_ra param='1e15*(q_fall_ra-q_rise_ra)/(2*vdd)'
.meas tran q_rise_rb integ i(vpin_rb) from=0.9n to=2.9n
.meas tran q_fall_rb integ i(vpin_rb) from=2.9n to=4.9n
.meas tran c_rb param='1e15*(q_fall_rb-q_rise_rb)/(2*vdd)'
.meas tran q_rise_rc integ i(vpin_rc) from=0.9n to=2.9n
.meas tran q_fall_rc integ i(vpin_rc) from=2.9n to=4.9n
.meas tran c_rc param='1e15*(q_fall_rc-q_rise_rc)/(2*vdd)'

* Check that the outputs stayed high
.meas tran out_min_a min v(out_a) from=0.5n to=5n
.meas tran out_min_ca min v(out_ca) from=0.5n to=5n

.option reltol=1e-4 method=gear
.tran 1p 5n
.end
