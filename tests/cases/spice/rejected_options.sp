* A deck whose .option line ngspice rejects in part (captured in rejected_options.out)
.option method=bogus foobar=3 reltol=abc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.meas tran x max v(b)
.end
