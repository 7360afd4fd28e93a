quiet_buf_1: supply and bulk current of ectel_buf_1 for every input value
xdut y y_n a a_n ck vdut 0 bulk ectel_buf_1
xload0 load0_y load0_y_n y y_n ck vload 0 loadbulk ectel_buf_1

vdut vdut 0 {vdd}
vbulk bulk 0 0
vload vload 0 {vdd}
vloadbulk loadbulk 0 0
vck ck 0 pwl(0 0 1.000000e-09 0 1.050000e-09 {vdd} 3.000000e-09 {vdd} 3.050000e-09 0 5.000000e-09 0 5.050000e-09 {vdd} 7.000000e-09 {vdd} 7.050000e-09 0 9.000000e-09 0 9.050000e-09 {vdd} 1.100000e-08 {vdd} 1.105000e-08 0 1.300000e-08 0 1.305000e-08 {vdd} 1.500000e-08 {vdd} 1.505000e-08 0 1.700000e-08 0 1.705000e-08 {vdd} 1.900000e-08 {vdd} 1.905000e-08 0)
va a 0 pwl(0 0 2.000000e-09 0 2.050000e-09 {vdd} 3.000000e-09 {vdd} 3.050000e-09 0 6.000000e-09 0 6.050000e-09 {vdd} 7.000000e-09 {vdd} 7.050000e-09 0 1.000000e-08 0 1.005000e-08 {vdd} 1.100000e-08 {vdd} 1.105000e-08 0 1.330000e-08 0 1.335000e-08 {vdd} 1.500000e-08 {vdd} 1.505000e-08 0)
va_n a_n 0 pwl(0 0 1.300000e-09 0 1.350000e-09 {vdd} 3.000000e-09 {vdd} 3.050000e-09 0 5.300000e-09 0 5.350000e-09 {vdd} 7.000000e-09 {vdd} 7.050000e-09 0 9.300000e-09 0 9.350000e-09 {vdd} 1.100000e-08 {vdd} 1.105000e-08 0 1.400000e-08 0 1.405000e-08 {vdd} 1.500000e-08 {vdd} 1.505000e-08 0)

* gear: the trapezoidal method rings by tens of nA in cycles where nothing switches
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.control
set wr_singlescale
tran 1p 1.7200e-08 0 5e-12
wrdata quiet.txt v(ck) v(y) v(y_n) i(vdut) i(vbulk)
.endc
.end
