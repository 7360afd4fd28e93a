balance_buf_1: per-cycle charge and first-wave delay of ectel_buf_1 for each input value
* cycle k starts at 1 ns + k * 4 ns, and its inputs fall with CK 2 ns later
.param cadd=0
.param ramp=50p

* cell, load and ideal drivers, each on its own supply
xdut y y_n a a_n ck vdut 0 vpw ectel_buf_1
vsense_t y load_a 0
vsense_f y_n load_a_n 0
xload load_y load_y_n load_a load_a_n ck vload 0 vpw ectel_buf_1
cfalse y_n 0 {cadd}

vdut vdut 0 {vdd}
vload vload 0 {vdd}
vpw vpw 0 0

vck ck 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 5n 0 '5n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 9n 0 '9n+ramp' {vdd} 11n {vdd} '11n+ramp' 0)

* value 0 (A_N first) in cycles 0 and 2, value 1 (A first) in cycle 1
va a 0 pwl(0 0 2n 0 '2n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 5.3n 0 '5.3n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 10n 0 '10n+ramp' {vdd} 11n {vdd} '11n+ramp' 0)
va_n a_n 0 pwl(0 0 1.3n 0 '1.3n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 6n 0 '6n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 9.3n 0 '9.3n+ramp' {vdd} 11n {vdd} '11n+ramp' 0)

.tran 5p 13n

* supply charge of each measured cycle, from CK rising to the next CK rising
.meas tran q_dut_1 integ i(vdut) from=5n to=9n
.meas tran q_dut_0 integ i(vdut) from=9n to=13n

* first rail from its own input, 50% to 50%
.meas tran d_first_1 trig v(a) val='vdd/2' td=5n rise=1 targ v(y) val='vdd/2' td=5n rise=1
.meas tran d_first_0 trig v(a_n) val='vdd/2' td=9n rise=1 targ v(y_n) val='vdd/2' td=9n rise=1

* nominal loads: charge and swing of each load input while its rail rises in cycle 1
.meas tran q_load_t integ i(vsense_t) from=5.2n to=6.9n
.meas tran q_load_f integ i(vsense_f) from=5.2n to=6.9n
.meas tran v_load_t_low find v(load_a) at=5.2n
.meas tran v_load_t_high find v(load_a) at=6.9n
.meas tran v_load_f_low find v(load_a_n) at=5.2n
.meas tran v_load_f_high find v(load_a_n) at=6.9n

.end
