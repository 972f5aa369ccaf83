* S-parameter sweep shared by the 16-tap line benches

* Go straight to gmin stepping, as the 8-tap line's sweep does
.option noopiter

* 50 ohm ports
vport1 src 0 dc 0 ac 1 portnum 1 z0 50
vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* Vcb of every npn13G2 at the operating point that the code check before this section solved
echo "npn13G2 Vcb at the operating point (V):"
let vcb = v(vcc) - v(xdut.xin.base)
echo "vcb of input follower q1: $&vcb V"
let vcb_min = 1e9
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vcb_pb = v(xdut.xcore.xint{$tap}.p) - v(xdut.xcore.xint{$tap}.b)
  let vcb_pv = v(xdut.xcore.xint{$tap}.n) - v(xdut.vbb)
  let vcb_nb = v(xdut.xcore.xint{$tap}.n) - v(xdut.xcore.xint{$tap}.b)
  let vcb_nv = v(xdut.xcore.xint{$tap}.p) - v(xdut.vbb)
  echo "vcb of tap $tap qpb qpv qnb qnv: $&vcb_pb $&vcb_pv $&vcb_nb $&vcb_nv V"
  if vcb_pb lt vcb_min
    let vcb_min = vcb_pb
  end
  if vcb_pv lt vcb_min
    let vcb_min = vcb_pv
  end
  if vcb_nb lt vcb_min
    let vcb_min = vcb_nb
  end
  if vcb_nv lt vcb_min
    let vcb_min = vcb_nv
  end
end
echo "tap_vcb_min_v = $&vcb_min"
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

* DC drop of each collector-line end, which carries its current through the same rppd as the 8-tap line's
let drop_near_p = v(vcc) - v(xdut.inp)
let drop_near_n = v(vcc) - v(xdut.inn)
let drop_far_p = v(vcc) - v(xdut.xcore.pend)
let drop_far_n = v(vcc) - v(xdut.xcore.nend)
echo "collector-line end drops (V): near P $&drop_near_p, near N $&drop_near_n, far P $&drop_far_p, far N $&drop_far_n"
let choke_p = (v(vcc) - v(xdut.xcore.xchp.m))/40
echo "choke current of line P (A): $&choke_p"

* sweep 1.3 to 4.8 GHz in 20 MHz steps
sp lin 176 1.3e9 4.8e9 0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sparams.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
