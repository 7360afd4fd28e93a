ectel_buf_1 peak supply current and charge after the window, second simulation of reports/quiet.py
{header}
.include "{netlist}"
.param ramp=50p
xdut y y_n a a_n ck vdut 0 vpwdut ectel_buf_1
xload ly ly_n y y_n ck vload 0 vpwload ectel_buf_1
vdut vdut 0 {vdd}
vload vload 0 {vdd}
vpwdut vpwdut 0 0
vpwload vpwload 0 0

* value 0 in cycles 0 and 2, value 1 in cycle 1, each cycle 4 ns from 1 ns
vck ck 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 5n 0 '5n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 9n 0 '9n+ramp' {vdd} 11n {vdd} '11n+ramp' 0
+ 13n 0 '13n+ramp' {vdd} 15n {vdd} '15n+ramp' 0)
va a 0 pwl(0 0 2n 0 '2n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 5.3n 0 '5.3n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 10n 0 '10n+ramp' {vdd} 11n {vdd} '11n+ramp' 0)
va_n a_n 0 pwl(0 0 1.3n 0 '1.3n+ramp' {vdd} 3n {vdd} '3n+ramp' 0
+ 6n 0 '6n+ramp' {vdd} 7n {vdd} '7n+ramp' 0
+ 9.3n 0 '9.3n+ramp' {vdd} 11n {vdd} '11n+ramp' 0)

.tran 1p 13.2n 0 5p

* from half of CK's ramp, the cycle and the part after the window
.meas tran low_1 min i(vdut) from=5.025n to=9.025n
.meas tran low_0 min i(vdut) from=9.025n to=13.025n
.meas tran vpw_high_1 max i(vpwdut) from=5.025n to=9.025n
.meas tran vpw_high_0 max i(vpwdut) from=9.025n to=13.025n
.meas tran vpw_low_1 min i(vpwdut) from=5.025n to=9.025n
.meas tran vpw_low_0 min i(vpwdut) from=9.025n to=13.025n
.meas tran after_1 integ i(vdut) from={after_1} to=9.025n
.meas tran after_0 integ i(vdut) from={after_0} to=13.025n
.meas tran cycle_1 integ i(vdut) from=5.025n to=9.025n
.meas tran cycle_0 integ i(vdut) from=9.025n to=13.025n
.meas tran moved_1 integ par('abs(i(vpwdut))') from=5.025n to=9.025n
.meas tran moved_0 integ par('abs(i(vpwdut))') from=9.025n to=13.025n

* second rail to 90% from CK's half swing
.meas tran done_1 trig v(ck) val='vdd/2' td=4.9n rise=1 targ v(y_n) val='0.9*vdd' td=5n rise=1
.meas tran done_0 trig v(ck) val='vdd/2' td=8.9n rise=1 targ v(y) val='0.9*vdd' td=9n rise=1
.end
