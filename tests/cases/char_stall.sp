* current source driving past a sink that saturates at 1 mA
* once i1 passes 1 mA node a has no solution, so the transient stops
i1 0 a pwl(0 0 1n 0 2n 2m)
b1 a 0 i = 1m * tanh(v(a))
.control
tran 1p 4n
.endc
.end
