* Line inductors

* 1.1 nH with Q = 10 at 3 GHz; outside the drawn core
.subckt line_inductor a b
L1 a m 1.1n
R1 m b 2.07
.ends line_inductor

* half of a section, so that two halves make one line_inductor
.subckt line_inductor_half a b
L1 a m 0.55n
R1 m b 1.035
.ends line_inductor_half

* collector DC feed of the 16-tap line, 20 nH with Q = 9.4 at 3 GHz
* Its 40 ohm drops the feed about as far as the 48 ohm ends drop theirs, so the middle taps keep the Vce of
* the end taps.
.subckt line_choke a b
L1 a m 20n
R1 m b 40
.ends line_choke

* hb line section, 0.29 nH with Q = 15 at 15 GHz; outside the drawn core
.subckt line_inductor_hb a b
L1 a m 0.29n
R1 m b 1.82
.ends line_inductor_hb

* half of a hb section
.subckt line_inductor_hb_half a b
L1 a m 0.145n
R1 m b 0.91
.ends line_inductor_hb_half
