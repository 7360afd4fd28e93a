* resistor line without a value, which ngspice drops with a warning
v1 a 0 1.2
r1 a b
.control
tran 1p 3n
.endc
.end
