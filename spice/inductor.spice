* Line inductors

* 1.1 nH with Q = 10 at 3 GHz; outside the drawn core
.subckt line_inductor a b
L1 a m 1.1n
R1 m b 2.07
.ends line_inductor

* end half section of a mid-series line
.subckt line_inductor_half a b
L1 a m 0.55n
R1 m b 1.04
.ends line_inductor_half
