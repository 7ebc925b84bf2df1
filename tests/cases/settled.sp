* Last-point case for the set state
v1 xdut.a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 xdut.a xdut.b 1k
c1 xdut.b 0 1p
.control
set filetype=ascii
tran 0.1n 3n 2.7n
write settled.raw
.endc
.end
