* S-parameter sweep shared by the line benches

* Go straight to gmin stepping, because plain Newton iteration from zero never converges on the whole line and
* cost a third of each run; the operating point it reaches is the same
.option noopiter

* 50 ohm ports
vport1 src 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Vcb at the operating point that the code check before this section solved
echo "npn13G2 Vcb at the operating point (V):"
let vcb = v(vcc) - v(xdut.xin.base)
echo "vcb of input follower q1: $&vcb V"
let vcb = v(xdut.xcore.xint0.p) - v(xdut.xcore.xint0.b)
echo "vcb of tap 0 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint0.n) - v(xdut.vbb)
echo "vcb of tap 0 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint0.n) - v(xdut.xcore.xint0.b)
echo "vcb of tap 0 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint0.p) - v(xdut.vbb)
echo "vcb of tap 0 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint1.p) - v(xdut.xcore.xint1.b)
echo "vcb of tap 1 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint1.n) - v(xdut.vbb)
echo "vcb of tap 1 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint1.n) - v(xdut.xcore.xint1.b)
echo "vcb of tap 1 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint1.p) - v(xdut.vbb)
echo "vcb of tap 1 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint2.p) - v(xdut.xcore.xint2.b)
echo "vcb of tap 2 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint2.n) - v(xdut.vbb)
echo "vcb of tap 2 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint2.n) - v(xdut.xcore.xint2.b)
echo "vcb of tap 2 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint2.p) - v(xdut.vbb)
echo "vcb of tap 2 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint3.p) - v(xdut.xcore.xint3.b)
echo "vcb of tap 3 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint3.n) - v(xdut.vbb)
echo "vcb of tap 3 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint3.n) - v(xdut.xcore.xint3.b)
echo "vcb of tap 3 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint3.p) - v(xdut.vbb)
echo "vcb of tap 3 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint4.p) - v(xdut.xcore.xint4.b)
echo "vcb of tap 4 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint4.n) - v(xdut.vbb)
echo "vcb of tap 4 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint4.n) - v(xdut.xcore.xint4.b)
echo "vcb of tap 4 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint4.p) - v(xdut.vbb)
echo "vcb of tap 4 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint5.p) - v(xdut.xcore.xint5.b)
echo "vcb of tap 5 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint5.n) - v(xdut.vbb)
echo "vcb of tap 5 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint5.n) - v(xdut.xcore.xint5.b)
echo "vcb of tap 5 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint5.p) - v(xdut.vbb)
echo "vcb of tap 5 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint6.p) - v(xdut.xcore.xint6.b)
echo "vcb of tap 6 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint6.n) - v(xdut.vbb)
echo "vcb of tap 6 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint6.n) - v(xdut.xcore.xint6.b)
echo "vcb of tap 6 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint6.p) - v(xdut.vbb)
echo "vcb of tap 6 qnv: $&vcb V"
let vcb = v(xdut.xcore.xint7.p) - v(xdut.xcore.xint7.b)
echo "vcb of tap 7 qpb: $&vcb V"
let vcb = v(xdut.xcore.xint7.n) - v(xdut.vbb)
echo "vcb of tap 7 qpv: $&vcb V"
let vcb = v(xdut.xcore.xint7.n) - v(xdut.xcore.xint7.b)
echo "vcb of tap 7 qnb: $&vcb V"
let vcb = v(xdut.xcore.xint7.p) - v(xdut.vbb)
echo "vcb of tap 7 qnv: $&vcb V"
let vcb = v(xdut.xout.cp) - v(xdut.xout.bp)
echo "vcb of output pair q1: $&vcb V"
let vcb = v(xdut.xout.cn) - v(xdut.xout.bn)
echo "vcb of output pair q2: $&vcb V"
let vcb = v(xdut.xout.c2p) - v(xdut.xout.b2p)
echo "vcb of output second pair q4: $&vcb V"
let vcb = v(xdut.xout.c2n) - v(xdut.xout.b2n)
echo "vcb of output second pair q5: $&vcb V"
let vcb = v(vcc) - v(xdut.xout.b3)
echo "vcb of output follower q3: $&vcb V"
* sweep 1.3 to 4.8 GHz in 20 MHz steps
sp lin 176 1.3e9 4.8e9 0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sparams.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
