resistive divider for the raw file reader
vin a 0 pwl(0 0 1u 1)
r1 a b 3k
x1 b 0 lower

.subckt lower top bottom
r2 top mid 500
r3 mid bottom 500
.ends

.control
tran 10n 1u
write divider_binary.raw v(a) v(b) v(x1.mid)
set filetype=ascii
write divider_ascii.raw v(a) v(b) v(x1.mid)
.endc
.end
