* hb input buffer testbench
.option method=gear reltol=1e-4

* stand in for the bias tree's outputs
* IB_IN is a mirror output. VBIN is made as in the tree, by RBIN from VCC with a 400 uA sink and
* 7.8 pF of decoupling. VBB sits at the tree's typical level behind its 37 ohm and 7.8 pF.
.subckt tree_outputs vcc ib vbin vbb
iin vcc ib 100u
xrbin vcc vbin 0 rppd w=2e-6 l=7.2e-6 m=1 b=0
ibin vbin 0 400u
xcbin vbin 0 cap_cmim w=72e-6 l=72e-6 m=1
vbbset vbbsrc 0 {vdd - 0.643}
rbb vbbsrc vbb 37
xcbb vbb 0 cap_cmim w=72e-6 l=72e-6 m=1
.ends

* model four hb sections of the base line, 0.29 nH with Q 15 at 15 GHz and 115 fF, ending in 48 ohm
.subckt base_line near vbb
l1 near m1 0.145n
r1 m1 n1 0.91
c1 n1 0 115f
l2 n1 m2 0.29n
r2 m2 n2 1.82
c2 n2 0 115f
l3 n2 m3 0.29n
r3 m3 n3 1.82
c3 n3 0 115f
l4 n3 m4 0.29n
r4 m4 n4 1.82
c4 n4 0 115f
l5 n4 m5 0.145n
r5 m5 n5 0.91
rl n5 vbb 48
.ends

* power each instance and its own stand-in for the bias tree
vcc1 vcc1 0 {vdd}
vcc2 vcc2 0 {vdd}
vcc3 vcc3 0 {vdd}
vcc4 vcc4 0 {vdd}
vcc5 vcc5 0 {vdd}
vcc6 vcc6 0 {vdd}
vccd1 vccd1 0 {vdd}
xb1 vcc1 ib1 vbin1 vbb1 tree_outputs
xb2 vcc2 ib2 vbin2 vbb2 tree_outputs
xb3 vcc3 ib3 vbin3 vbb3 tree_outputs
xb4 vcc4 ib4 vbin4 vbb4 tree_outputs
xb5 vcc5 ib5 vbin5 vbb5 tree_outputs
xb6 vcc6 ib6 vbin6 vbb6 tree_outputs

* drive from a 50 ohm port through 1 nF, load LINE with 48 ohm to VBB
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
cb1 p1 rfin1 1n
x1 vccd1 0 rfin1 line1 vbin1 ib1 hb_input_buffer
rl1 line1 vbb1 48

* terminate the source and drive LINE with a test current
rs2 p2 0 50
cb2 p2 rfin2 1n
x2 vcc2 0 rfin2 line2 vbin2 ib2 hb_input_buffer
rdc2 line2 vbb2 100k
it2 0 line2 dc 0 ac 1

* probe the follower's base with a test current, source terminated, LINE on four sections
rs3 p3 0 50
cb3 p3 rfin3 1n
x3 vcc3 0 rfin3 line3 vbin3 ib3 hb_input_buffer
xl3 line3 vbb3 base_line
it3 0 x3.base dc 0 ac 1

* probe the follower's emitter with a test current, source terminated, LINE on four sections
rs4 p4 0 50
cb4 p4 rfin4 1n
x4 vcc4 0 rfin4 line4 vbin4 ib4 hb_input_buffer
xl4 line4 vbb4 base_line
it4 0 x4.emit dc 0 ac 1

* drive port 1 at RFIN, port 2 at LINE terminated
vs5 s5 0 dc 0 ac 1
rs5 s5 a5 50
cb5 a5 rfin5 1n
x5 vcc5 0 rfin5 line5 vbin5 ib5 hb_input_buffer
rdc5 line5 vbb5 100k
cl5 line5 o5 1n
rl5 o5 0 50

* drive port 2 at LINE, port 1 at RFIN terminated
rs6 a6 0 50
cb6 a6 rfin6 1n
x6 vcc6 0 rfin6 line6 vbin6 ib6 hb_input_buffer
rdc6 line6 vbb6 100k
vs6 s6 0 dc 0 ac 1
rl6 s6 o6 50
cl6 o6 line6 1n

.control
set num_threads=1
save v(p1) v(line1) v(line2) v(x3.base) v(x4.emit) v(a5) v(o5) v(a6) v(o6)
save v(vccd1) v(vbin1) v(rfin1) v(x1.emit) v(x1.base) i(vccd1)

* find the follower operating point
echo "hb_input_buffer: operating point"
op
let supply_ma = -1000*i(vccd1)
let vce_v = v(vccd1) - v(x1.emit)
let vcb_v = v(vccd1) - v(x1.base)
let vbe_v = v(x1.base) - v(x1.emit)
let vbin_v = v(vbin1)
let vsink_v = v(x1.emit)
print supply_ma vce_v vcb_v vbe_v vbin_v vsink_v

* sweep the band
echo "hb_input_buffer: band sweep"
ac lin 51 10e9 20e9

* measure match and gain over the incident wave (0.5 V)
let s11_db = db(2*v(p1) - 1)
let g_db = db(v(line1)/0.5)
meas ac s11_max_db max s11_db
meas ac gain_10g_db find g_db at=10e9
meas ac gain_15g_db find g_db at=15e9
meas ac gain_20g_db find g_db at=20e9
meas ac gain_db min g_db

* measure the reflection of a wave returning from the 50 ohm line
let line_db = db((v(line2) - 50)/(v(line2) + 50))
meas ac line_match_max_db max line_db

* sweep to 60 GHz
echo "hb_input_buffer: stability sweep"
ac dec 100 1e8 60e9

* check the follower's base and emitter nodes
let rbase = real(v(x3.base))
let remit = real(v(x4.emit))
meas ac rbase_min_ohm min rbase from=1e8 to=60e9
meas ac remit_min_ohm min remit from=1e8 to=60e9

* find Rollett's mu of the two-port from RFIN to LINE, 50 ohm ports
let s11 = 2*v(a5) - 1
let s21 = 2*v(o5)
let s22 = 2*v(o6) - 1
let s12 = 2*v(a6)
let delta = s11*s22 - s12*s21
let s11_conjugate = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - delta*s11_conjugate) + mag(s12*s21))
meas ac mu_min min mu from=1e8 to=60e9
.endc
.end
