* rc step for the run and wrdata checks
v1 a 0 pwl(0 0 1n 0 1.1n 1.2)
r1 a b 1k
c1 b 0 100f
.control
set wr_singlescale
tran 1p 3n
wrdata result.txt v(a) v(b)
.endc
.end
