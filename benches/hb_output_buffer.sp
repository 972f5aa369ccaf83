* hb output buffer testbench
.option method=gear reltol=1e-4

* stand in for the bias tree's outputs
* VBO comes through the tree's own rppd from VCC, loaded by its 0.4 mA mirror and decoupled by its
* 7.8 pF, and IBIAS is the 100 uA of its PMOS mirror.
.subckt tree_outputs vcc vbo ib
xrbo vcc vbo 0 rppd w=2e-6 l=11.3e-6 m=1 b=0
ivbo vbo 0 400u
cvbo vbo 0 7.8p
iout vcc ib 100u
.ends

* make an ideal balun, 50 ohm single-ended to 100 ohm differential
.subckt balun se dp dn
e1 dpx dn se 0 1.41421356
vsense dpx dp 0
f1 se 0 vsense 1.41421356
.ends

* power the instances
vcc1 vcc1 0 {vdd}
vcc2 vcc2 0 {vdd}
vcc3 vcc3 0 {vdd}
vcc4 vcc4 0 {vdd}
vcc5 vcc5 0 {vdd}
vcc6 vcc6 0 {vdd}
vccd1 vccd1 0 {vdd}
xb1 vcc1 vbo1 ib1 tree_outputs
xb2 vcc2 vbo2 ib2 tree_outputs
xb3 vcc3 vbo3 ib3 tree_outputs
xb4 vcc4 vbo4 ib4 tree_outputs
xb5 vcc5 vbo5 ib5 tree_outputs
xb6 vcc6 vbo6 ib6 tree_outputs

* draw the collector line DC, half of eight 3.12 mA taps on each side
itp1 inp1 0 6.24m
itn1 inn1 0 6.24m
itp2 inp2 0 6.24m
itn2 inn2 0 6.24m
itp3 inp3 0 6.24m
itn3 inn3 0 6.24m
itp4 inp4 0 6.24m
itn4 inn4 0 6.24m
itp5 inp5 0 6.24m
itn5 inn5 0 6.24m
itp6 inp6 0 6.24m
itn6 inn6 0 6.24m

* drive from a balanced 48 ohm source, RFOUT through 1 nF into 50 ohm
vsp1 sp1 0 dc 0 ac 0.5
rsp1 sp1 ap1 48
cbp1 ap1 inp1 1n
vsn1 sn1 0 dc 0 ac 0.5 180
rsn1 sn1 an1 48
cbn1 an1 inn1 1n
x1 vccd1 0 inp1 inn1 rfout1 vbo1 ib1 hb_output_buffer
cbo1 rfout1 po1 1n
rlo1 po1 0 50

* load the line ends with 48 ohm and drive RFOUT from a 50 ohm port
rsp2 inp2 ap2 48
cbp2 ap2 0 1n
rsn2 inn2 an2 48
cbn2 an2 0 1n
x2 vcc2 0 inp2 inn2 rfout2 vbo2 ib2 hb_output_buffer
vso2 so2 0 dc 0 ac 1
rso2 so2 po2 50
cbo2 po2 rfout2 1n

* probe the follower's base with a test current, ports terminated
rsp3 inp3 ap3 48
cbp3 ap3 0 1n
rsn3 inn3 an3 48
cbn3 an3 0 1n
x3 vcc3 0 inp3 inn3 rfout3 vbo3 ib3 hb_output_buffer
cbo3 rfout3 po3 1n
rlo3 po3 0 50
it3 0 x3.bq3 dc 0 ac 1

* probe the follower's emitter with a test current, ports terminated
rsp4 inp4 ap4 48
cbp4 ap4 0 1n
rsn4 inn4 an4 48
cbn4 an4 0 1n
x4 vcc4 0 inp4 inn4 rfout4 vbo4 ib4 hb_output_buffer
cbo4 rfout4 po4 1n
rlo4 po4 0 50
it4 0 x4.fout dc 0 ac 1

* drive port 1 through the balun, port 2 at RFOUT terminated
vs5 s5 0 dc 0 ac 1
rs5 s5 a5 50
xbal5 a5 dp5 dn5 balun
rdc5 dn5 0 1g
cp5 dp5 inp5 1n
cn5 dn5 inn5 1n
x5 vcc5 0 inp5 inn5 rfout5 vbo5 ib5 hb_output_buffer
cbo5 rfout5 o5 1n
rlo5 o5 0 50

* drive port 2 at RFOUT, port 1 terminated through the balun
rs6 a6 0 50
xbal6 a6 dp6 dn6 balun
rdc6 dn6 0 1g
cp6 dp6 inp6 1n
cn6 dn6 inn6 1n
x6 vcc6 0 inp6 inn6 rfout6 vbo6 ib6 hb_output_buffer
vs6 s6 0 dc 0 ac 1
rso6 s6 o6 50
cbo6 o6 rfout6 1n

* read copies of both collector loads at 4.3 mA
vccr vccr 0 {vdd}
xrrep1 vccr rrep1 0 rppd w=5e-6 l=1.306e-6 m=1 b=0
irep1 rrep1 0 4.3m
xrrep2 vccr rrep2 0 rppd w=5e-6 l=1.364e-6 m=1 b=0
irep2 rrep2 0 4.3m

.control
set num_threads=1
save v(inp1) v(inn1) v(po1) v(po2) v(x3.bq3) v(x4.fout) v(a5) v(o5) v(a6) v(o6)
save v(vccd1) v(vccr) v(rrep1) v(rrep2) i(vccd1)
save v(x1.bp) v(x1.bn) v(x1.e1) v(x1.cp) v(x1.cn) v(x1.b2p) v(x1.b2n) v(x1.e2)
save v(x1.c2p) v(x1.c2n) v(x1.bq3) v(x1.fout) v(x1.gn)

* find the operating point
echo "hb_output_buffer: operating point"
op
let rload1 = (v(vccr) - v(rrep1))/4.3e-3
let rload2 = (v(vccr) - v(rrep2))/4.3e-3
let ic_q1_ma = 1000*(v(vccd1) - v(x1.cp))/rload1
let ic_q2_ma = 1000*(v(vccd1) - v(x1.cn))/rload1
let ic_q4_ma = 1000*(v(vccd1) - v(x1.c2p))/rload2
let ic_q5_ma = 1000*(v(vccd1) - v(x1.c2n))/rload2
let supply_ma = -1000*i(vccd1) - 12.48
let ie_q3_ma = supply_ma - ic_q1_ma - ic_q2_ma - ic_q4_ma - ic_q5_ma
print ic_q1_ma ic_q2_ma ic_q4_ma ic_q5_ma ie_q3_ma supply_ma
let vce_q1_v = v(x1.cp) - v(x1.e1)
let vcb_q1_v = v(x1.cp) - v(x1.bp)
let vce_q2_v = v(x1.cn) - v(x1.e1)
let vcb_q2_v = v(x1.cn) - v(x1.bn)
let vce_q4_v = v(x1.c2p) - v(x1.e2)
let vcb_q4_v = v(x1.c2p) - v(x1.b2p)
let vce_q5_v = v(x1.c2n) - v(x1.e2)
let vcb_q5_v = v(x1.c2n) - v(x1.b2n)
let vce_q3_v = v(vccd1) - v(x1.fout)
let vcb_q3_v = v(vccd1) - v(x1.bq3)
let vtail1_v = v(x1.e1)
let vtail2_v = v(x1.e2)
let vfout_v = v(x1.fout)
print vce_q1_v vcb_q1_v vce_q2_v vcb_q2_v vce_q4_v vcb_q4_v vce_q5_v vcb_q5_v vce_q3_v vcb_q3_v
print vtail1_v vtail2_v vfout_v
let vce_max_v = max(max(max(vce_q1_v, vce_q2_v), max(vce_q4_v, vce_q5_v)), vce_q3_v)
let vcb_min_v = min(min(min(vcb_q1_v, vcb_q2_v), min(vcb_q4_v, vcb_q5_v)), vcb_q3_v)
print vce_max_v vcb_min_v

* sweep the band
echo "hb_output_buffer: band sweep"
ac lin 51 10e9 20e9

* measure single-ended out over differential in
let g_db = db(v(po1)/(v(inp1) - v(inn1)))
meas ac gain_10g_db find g_db at=10e9
meas ac gain_15g_db find g_db at=15e9
meas ac gain_20g_db find g_db at=20e9
meas ac gain_db min g_db
let g_lin = mag(v(po1)/(v(inp1) - v(inn1)))
meas ac gain_20g find g_lin at=20e9

* measure the output match
let s22_db = db(2*v(po2) - 1)
meas ac s22_max_db max s22_db

* measure what the collector lines see at the near end, 100 ohm balanced
let s11_diff_db = db(2*v(a5) - 1)
meas ac s11_diff_max_db max s11_diff_db

* sweep to 60 GHz
echo "hb_output_buffer: stability sweep"
ac dec 100 1e8 60e9

* check the follower's base and emitter nodes
let rbase = real(v(x3.bq3))
let remit = real(v(x4.fout))
meas ac rbase_min_ohm min rbase from=1e8 to=60e9
meas ac remit_min_ohm min remit from=1e8 to=60e9

* find Rollett's mu of the differential two-port, 100 ohm balanced input, common mode left open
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
