bit-line ramp with a known 100 mV crossing
* blb falls 200 mV in 1 ns from 0.2 ns, so bl - blb reaches 100 mV at 0.7 ns
vbl bl 0 1.8
vblb blb 0 pwl(0 1.8 0.2n 1.8 1.2n 1.6 2n 1.6)
rbl bl 0 1k
rblb blb 0 1k
.control
set num_threads=1
set filetype=binary
tran 10p 2n
write ramp.raw v(bl) v(blb)
.endc
.end
