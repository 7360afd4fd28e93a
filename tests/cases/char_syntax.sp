* resistor line with a parameter that ngspice cannot read
v1 a 0 1.2
r1 a 0 1k 2k 3k
.control
tran 1p 3n
.endc
.end
