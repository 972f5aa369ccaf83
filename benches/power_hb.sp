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

.include $ROOT/benches/code_pins.spice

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
