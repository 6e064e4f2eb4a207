RC step of 1 ns time constant, with a measure that cannot succeed
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
option method=trap
tran 20p 3n
meas tran never trig v(out) val=2 rise=1 targ v(out) val=3 rise=1
.endc
.end
