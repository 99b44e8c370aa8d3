RC step read back by the rawfile tests
.option num_threads=1

Vstep in 0 PULSE(0 1 1u 1n 1n 50u 100u)
R1 in out 1k
C1 out 0 1n

.control
tran 10n 6u
let iload = -i(vstep)
write rc.raw out iload
set filetype=ascii
write rc_ascii.raw out iload
.endc
.end
