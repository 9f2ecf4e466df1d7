rc step into 1 ns
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 1p 3n
write rc_step.raw v(out)
.endc
.end
