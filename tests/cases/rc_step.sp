RC step of 1 ns time constant, written as binary and ASCII raw files for the reader tests
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
option method=trap
tran 20p 3n
write rc_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(vin)
.endc
.end
