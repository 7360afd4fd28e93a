tap_vpw: VPW disturbance at a switching ectel_buf_1 held by one ectel_tapiso_1 over 20 um of Metal2
* cycle k starts at 1 ns + k * 4 ns as in balance_buf_1, and cycles 1 and 2 are measured
* tolerances are tightened because the defaults (abstol 1 pA, reltol 1e-3) lose a quarter
* of the charge at the precharge edge
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.param ramp=50p

* block pin and route: about 400 um of Metal2 at 2.535 Ohm/um (setRC.tcl of the flow's platform)
.param rfeed=1k
vpin pin 0 0
rfeed pin vpw_tap {rfeed}

* 20 um of Metal2 from the tap to the buffer, setRC.tcl: 2.53519e-3 kOhm/um, 1.69121e-4 pF/um
.param rwire={20 * 2.53519} cwire={20 * 0.169121f}
rwire1 vpw_tap wire1 {rwire / 4}
rwire2 wire1 wire2 {rwire / 4}
rwire3 wire2 wire3 {rwire / 4}
rwire4 wire3 vpw_buf {rwire / 4}
cwire0 vpw_tap 0 {cwire / 8}
cwire1 wire1 0 {cwire / 4}
cwire2 wire2 0 {cwire / 4}
cwire3 wire3 0 {cwire / 4}
cwire4 vpw_buf 0 {cwire / 8}

* tap, and the buffer on a sense source at its VPW pin
xtap vdd 0 vpw_tap ectel_tapiso_1
vsense vpw_buf vpw_dut 0
xdut y y_n a a_n ck vdd 0 vpw_dut ectel_buf_1

* isolbox junctions of the two pockets, which extraction leaves out
* p-well inside the ring and nBuLay box, from layout/frame.py Frame at 16 sites (tap) and 15 sites (buffer)
xwell_tap vpw_tap vdd dpwdnw aw=16.31p pw=16.32u
xburied_tap vdd 0 ddnwpsub ab=49.206p pb=28.48u
xwell_dut vpw_buf vdd dpwdnw aw=14.63p pw=15.36u
xburied_dut vdd 0 ddnwpsub ab=45.2028p pb=27.52u

* nominal load, on its own supply and its own ideal VPW so that only the buffer disturbs the net
xload load_y load_y_n y y_n ck vload 0 vpw_load ectel_buf_1
vvdd vdd 0 {vdd}
vload vload 0 {vdd}
vpw_load vpw_load 0 0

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

* largest excursion over the measured cycles
.meas tran vpw_peak max par('abs(v(vpw_buf))') from=5n to=13n
.meas tran vpw_bounce_mv param='1000 * vpw_peak'

* charge into the buffer's VPW at each edge: CK rise, first rail, second rail, precharge
.meas tran q_ck_1 integ i(vsense) from=4.95n to=5.25n
.meas tran q_first_1 integ i(vsense) from=5.25n to=5.95n
.meas tran q_second_1 integ i(vsense) from=5.95n to=6.95n
.meas tran q_pre_1 integ i(vsense) from=6.95n to=8.95n
.meas tran q_ck_0 integ i(vsense) from=8.95n to=9.25n
.meas tran q_first_0 integ i(vsense) from=9.25n to=9.95n
.meas tran q_second_0 integ i(vsense) from=9.95n to=10.95n
.meas tran q_pre_0 integ i(vsense) from=10.95n to=12.95n

.end
