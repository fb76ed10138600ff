rc step with a known time constant
vin in 0 pulse(0 1 1u 1n 1n 20u 40u)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 5n 8u
write rc_step.raw v(out)
.endc
.end
