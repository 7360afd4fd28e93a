ectel_buf_1 supply charge over the window of one CK rise, second simulation of the CK-to-Y rise energy
{header}
.include "{netlist}"
xdut y y_n a a_n ck vdd vss vpw ectel_buf_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
vck ck 0 pwl(0 0 {start} 0 {rise_end} {vdd})
va a 0 {a}
va_n a_n 0 0
cly y 0 {load}
cly_n y_n 0 {load}
.tran 1p {stop}
.meas tran q_edge integ i(vvdd) from={start} to={end}
.meas tran y_end find v(y) at={end}
.end
