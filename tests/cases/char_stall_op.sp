* the stalled transient followed by an operating point that solves
* ngspice then exits 0, so only the log tells of the failure
i1 0 a pwl(0 0 1n 0 2n 2m)
b1 a 0 i = 1m * tanh(v(a))
.control
tran 1p 4n
op
.endc
.end
