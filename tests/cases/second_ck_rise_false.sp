ectel_buf_1 CK rising with A_N at the same edge, second simulation of the CK-to-Y_N rise arc
{header}
.include "{netlist}"
xdut y y_n a a_n ck vdd vss vpw ectel_buf_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
vck ck 0 pwl(0 0 1n 0 {rise_end} {vdd})
va a 0 {a}
va_n a_n 0 {a_n}
cly y 0 {load}
cly_n y_n 0 {load}
.tran 1p 3n
.meas tran ck_to_y_n trig v(ck) val={half} rise=1 targ v(y_n) val={half} rise=1
.meas tran y_peak max v(y)
.end
