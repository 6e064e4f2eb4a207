RC step of 1 ns time constant, measured for the log reader tests
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
option method=trap
tran 20p 3n
meas tran rise_time trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.endc
.end
