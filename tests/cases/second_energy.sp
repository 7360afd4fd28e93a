ectel_buf_1 supply energy over each half of three TEL cycles, second simulation of the internal power
{header}
.include "{netlist}"
xdut y y_n a a_n ck vdd vss vpw ectel_buf_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vvpw vpw 0 0
vck ck 0 pwl(0 0 {ck})
va a 0 pwl(0 0 {a})
va_n a_n 0 pwl(0 0 {a_n})
cly y 0 {load}
cly_n y_n 0 {load}
.tran 1p {stop}
.meas tran q_high integ i(vvdd) from={high_from} to={high_to}
.meas tran q_low integ i(vvdd) from={low_from} to={low_to}
.end
