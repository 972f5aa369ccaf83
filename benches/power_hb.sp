power_hb: supply power, settled tap Vcb and follower Vce of the hb delay line at each of the 32 codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/harness_hb.spice

* every tap steps together through SIGN 0 and 1 and MAG 0 to 15 as the swept code goes from 0 to 31
vcode code 0 dc 0
bdrive_sign drive_sign 0 v = v(vdig) * floor((v(code) + 0.01) / 16)
bdrive_mag0 drive_mag0 0 v = v(vdig) * (floor(v(code) + 0.01) - 2 * floor((v(code) + 0.01) / 2))
bdrive_mag1 drive_mag1 0 v = v(vdig) * (floor((v(code) + 0.01) / 2) - 2 * floor((v(code) + 0.01) / 4))
bdrive_mag2 drive_mag2 0 v = v(vdig) * (floor((v(code) + 0.01) / 4) - 2 * floor((v(code) + 0.01) / 8))
bdrive_mag3 drive_mag3 0 v = v(vdig) * (floor((v(code) + 0.01) / 8) - 2 * floor((v(code) + 0.01) / 16))

* each code pin through 1 kohm
rsign0 drive_sign sign0 1k
rmag0 drive_mag0 mag0 1k
rmag1 drive_mag1 mag1 1k
rmag2 drive_mag2 mag2 1k
rmag3 drive_mag3 mag3 1k
rsign1 drive_sign sign1 1k
rmag4 drive_mag0 mag4 1k
rmag5 drive_mag1 mag5 1k
rmag6 drive_mag2 mag6 1k
rmag7 drive_mag3 mag7 1k
rsign2 drive_sign sign2 1k
rmag8 drive_mag0 mag8 1k
rmag9 drive_mag1 mag9 1k
rmag10 drive_mag2 mag10 1k
rmag11 drive_mag3 mag11 1k
rsign3 drive_sign sign3 1k
rmag12 drive_mag0 mag12 1k
rmag13 drive_mag1 mag13 1k
rmag14 drive_mag2 mag14 1k
rmag15 drive_mag3 mag15 1k
rsign4 drive_sign sign4 1k
rmag16 drive_mag0 mag16 1k
rmag17 drive_mag1 mag17 1k
rmag18 drive_mag2 mag18 1k
rmag19 drive_mag3 mag19 1k
rsign5 drive_sign sign5 1k
rmag20 drive_mag0 mag20 1k
rmag21 drive_mag1 mag21 1k
rmag22 drive_mag2 mag22 1k
rmag23 drive_mag3 mag23 1k
rsign6 drive_sign sign6 1k
rmag24 drive_mag0 mag24 1k
rmag25 drive_mag1 mag25 1k
rmag26 drive_mag2 mag26 1k
rmag27 drive_mag3 mag27 1k
rsign7 drive_sign sign7 1k
rmag28 drive_mag0 mag28 1k
rmag29 drive_mag1 mag29 1k
rmag30 drive_mag2 mag30 1k
rmag31 drive_mag3 mag31 1k

* quiet 50 ohm ports
rsource src 0 50
rload load 0 50

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter
.control
set num_threads=1

* Sweep the code at DC: the supply power at each code is its operating point, which the codes bench reaches at
* the end of each code window, at a fifth of the time
dc vcode 0 31 1
let power = -(v(vcc)*i(vcc) + v(vdig)*i(vdig))*1000

* settled tap Vcb, for comparison with the codes bench, which takes the edges too
let vcb_min = 1e9
foreach tap 0 1 2 3 4 5 6 7
  let vcb = vecmin(v(xdut.xcore.xint{$tap}.p) - v(xdut.xcore.xint{$tap}.b))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(v(xdut.xcore.xint{$tap}.n) - v(xdut.xcore.xint{$tap}.b))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(v(xdut.xcore.xint{$tap}.p) - v(xdut.vbb))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(v(xdut.xcore.xint{$tap}.n) - v(xdut.vbb))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
end
echo "tap_vcb_settled_min_v = $&vcb_min"

* settled Vce of the followers, for the same comparison
let vce_max = vecmax(v(vcc) - v(xdut.xin.emit))
let vce = vecmax(v(vcc) - v(xdut.xout.fout))
if vce gt vce_max
  let vce_max = vce
end
echo "follower_vce_settled_max_v = $&vce_max"

* largest and smallest power over the codes
if length(power) = 32
  let power_max = vecmax(power)
  let power_min = vecmin(power)
  echo "power_mw = $&power_max"
  echo "power_min_mw = $&power_min"
else
  echo "power: the sweep gave no level at every one of the 32 codes"
end
.endc
.end
