* S-parameter sweep shared by the hb line benches

* straight to gmin stepping, as the line sweep does
.option noopiter

* 50 ohm ports
vport1 src 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Vcb of the taps at the operating point that the code check before this section solved
echo "npn13G2 Vcb at the operating point (V):"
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

* sweep 9.5 to 20.5 GHz in 50 MHz steps
sp lin 221 9.5e9 20.5e9 0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sparams.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
