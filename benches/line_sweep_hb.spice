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
foreach tap 0 1 2 3 4 5 6 7
  let vcb = v(xdut.xcore.xint{$tap}.p) - v(xdut.xcore.xint{$tap}.b)
  echo "vcb of tap $tap qpb: $&vcb V"
  let vcb = v(xdut.xcore.xint{$tap}.n) - v(xdut.vbb)
  echo "vcb of tap $tap qpv: $&vcb V"
  let vcb = v(xdut.xcore.xint{$tap}.n) - v(xdut.xcore.xint{$tap}.b)
  echo "vcb of tap $tap qnb: $&vcb V"
  let vcb = v(xdut.xcore.xint{$tap}.p) - v(xdut.vbb)
  echo "vcb of tap $tap qnv: $&vcb V"
end

* sweep 9.5 to 20.5 GHz in 50 MHz steps
sp lin 221 9.5e9 20.5e9 0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sparams.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
