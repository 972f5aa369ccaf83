codes_hb: supply power, Vce of every npn13G2 and tap Vcb of the hb delay line through all 32 codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/harness_hb.spice

* every tap steps together through SIGN 0 and 1, MAG 0 to 15, 1 ns each, 100 ps edges
vdrive_sign drive_sign 0 pwl(0 {0*vdig} 16.0n {0*vdig} 16.1n {1*vdig})
vdrive_mag0 drive_mag0 0 pwl(0 {0*vdig} 1.0n {0*vdig} 1.1n {1*vdig} 2.0n {1*vdig} 2.1n {0*vdig} 3.0n {0*vdig} 3.1n {1*vdig} 4.0n {1*vdig} 4.1n {0*vdig} 5.0n {0*vdig} 5.1n {1*vdig} 6.0n {1*vdig} 6.1n {0*vdig} 7.0n {0*vdig} 7.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 9.0n {0*vdig} 9.1n {1*vdig} 10.0n {1*vdig} 10.1n {0*vdig} 11.0n {0*vdig} 11.1n {1*vdig} 12.0n {1*vdig} 12.1n {0*vdig} 13.0n {0*vdig} 13.1n {1*vdig} 14.0n {1*vdig} 14.1n {0*vdig} 15.0n {0*vdig} 15.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 17.0n {0*vdig} 17.1n {1*vdig} 18.0n {1*vdig} 18.1n {0*vdig} 19.0n {0*vdig} 19.1n {1*vdig} 20.0n {1*vdig} 20.1n {0*vdig} 21.0n {0*vdig} 21.1n {1*vdig} 22.0n {1*vdig} 22.1n {0*vdig} 23.0n {0*vdig} 23.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 25.0n {0*vdig} 25.1n {1*vdig} 26.0n {1*vdig} 26.1n {0*vdig} 27.0n {0*vdig} 27.1n {1*vdig} 28.0n {1*vdig} 28.1n {0*vdig} 29.0n {0*vdig} 29.1n {1*vdig} 30.0n {1*vdig} 30.1n {0*vdig} 31.0n {0*vdig} 31.1n {1*vdig})
vdrive_mag1 drive_mag1 0 pwl(0 {0*vdig} 2.0n {0*vdig} 2.1n {1*vdig} 4.0n {1*vdig} 4.1n {0*vdig} 6.0n {0*vdig} 6.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 10.0n {0*vdig} 10.1n {1*vdig} 12.0n {1*vdig} 12.1n {0*vdig} 14.0n {0*vdig} 14.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 18.0n {0*vdig} 18.1n {1*vdig} 20.0n {1*vdig} 20.1n {0*vdig} 22.0n {0*vdig} 22.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 26.0n {0*vdig} 26.1n {1*vdig} 28.0n {1*vdig} 28.1n {0*vdig} 30.0n {0*vdig} 30.1n {1*vdig})
vdrive_mag2 drive_mag2 0 pwl(0 {0*vdig} 4.0n {0*vdig} 4.1n {1*vdig} 8.0n {1*vdig} 8.1n {0*vdig} 12.0n {0*vdig} 12.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 20.0n {0*vdig} 20.1n {1*vdig} 24.0n {1*vdig} 24.1n {0*vdig} 28.0n {0*vdig} 28.1n {1*vdig})
vdrive_mag3 drive_mag3 0 pwl(0 {0*vdig} 8.0n {0*vdig} 8.1n {1*vdig} 16.0n {1*vdig} 16.1n {0*vdig} 24.0n {0*vdig} 24.1n {1*vdig})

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

* default reltol: the bench reads DC levels, and 1e-4 costs twenty times the steps
.option method=gear reltol=1e-3

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter
.save i(vcc) i(vdig) v(vcc) v(vdig) v(xdut.vbb) v(xdut.xin.emit)
+ v(xdut.xcore.xint0.b) v(xdut.xcore.xint0.p) v(xdut.xcore.xint0.n) v(xdut.xcore.xint0.xtap.ep) v(xdut.xcore.xint0.xtap.en)
+ v(xdut.xcore.xint1.b) v(xdut.xcore.xint1.p) v(xdut.xcore.xint1.n) v(xdut.xcore.xint1.xtap.ep) v(xdut.xcore.xint1.xtap.en)
+ v(xdut.xcore.xint2.b) v(xdut.xcore.xint2.p) v(xdut.xcore.xint2.n) v(xdut.xcore.xint2.xtap.ep) v(xdut.xcore.xint2.xtap.en)
+ v(xdut.xcore.xint3.b) v(xdut.xcore.xint3.p) v(xdut.xcore.xint3.n) v(xdut.xcore.xint3.xtap.ep) v(xdut.xcore.xint3.xtap.en)
+ v(xdut.xcore.xint4.b) v(xdut.xcore.xint4.p) v(xdut.xcore.xint4.n) v(xdut.xcore.xint4.xtap.ep) v(xdut.xcore.xint4.xtap.en)
+ v(xdut.xcore.xint5.b) v(xdut.xcore.xint5.p) v(xdut.xcore.xint5.n) v(xdut.xcore.xint5.xtap.ep) v(xdut.xcore.xint5.xtap.en)
+ v(xdut.xcore.xint6.b) v(xdut.xcore.xint6.p) v(xdut.xcore.xint6.n) v(xdut.xcore.xint6.xtap.ep) v(xdut.xcore.xint6.xtap.en)
+ v(xdut.xcore.xint7.b) v(xdut.xcore.xint7.p) v(xdut.xcore.xint7.n) v(xdut.xcore.xint7.xtap.ep) v(xdut.xcore.xint7.xtap.en)
+ v(xdut.xout.cn) v(xdut.xout.cp) v(xdut.xout.e1) v(xdut.xout.c2n) v(xdut.xout.c2p) v(xdut.xout.e2) v(xdut.xout.fout)

.control
set num_threads=1
tran 50p 32n 0 50p
let power = -(v(vcc)*i(vcc) + v(vdig)*i(vdig))*1000

* largest Vce of every npn13G2 over the whole run, and smallest tap Vcb, edges included
let vce_max = vecmax(v(vcc) - v(xdut.xin.emit))
echo "largest Vce of the input follower: $&vce_max V"
let vcb_min = 1e9
foreach tap 0 1 2 3 4 5 6 7
  let collector_p = v(xdut.xcore.xint{$tap}.p)
  let collector_n = v(xdut.xcore.xint{$tap}.n)
  let base = v(xdut.xcore.xint{$tap}.b)
  let emitter_p = v(xdut.xcore.xint{$tap}.xtap.ep)
  let emitter_n = v(xdut.xcore.xint{$tap}.xtap.en)
  let vce_tap = vecmax(collector_p - emitter_p)
  let vce_other = vecmax(collector_n - emitter_p)
  if vce_other gt vce_tap
    let vce_tap = vce_other
  end
  let vce_other = vecmax(collector_n - emitter_n)
  if vce_other gt vce_tap
    let vce_tap = vce_other
  end
  let vce_other = vecmax(collector_p - emitter_n)
  if vce_other gt vce_tap
    let vce_tap = vce_other
  end
  echo "largest Vce of tap $tap: $&vce_tap V"
  if vce_tap gt vce_max
    let vce_max = vce_tap
  end
  let vcb = vecmin(collector_p - base)
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(collector_n - base)
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(collector_p - v(xdut.vbb))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
  let vcb = vecmin(collector_n - v(xdut.vbb))
  if vcb lt vcb_min
    let vcb_min = vcb
  end
end
let vce = vecmax(v(xdut.xout.cp) - v(xdut.xout.e1))
echo "largest Vce of output pair q1: $&vce V"
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.cn) - v(xdut.xout.e1))
echo "largest Vce of output pair q2: $&vce V"
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.c2p) - v(xdut.xout.e2))
echo "largest Vce of output second pair q4: $&vce V"
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.c2n) - v(xdut.xout.e2))
echo "largest Vce of output second pair q5: $&vce V"
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(vcc) - v(xdut.xout.fout))
echo "largest Vce of output follower q3: $&vce V"
if vce gt vce_max
  let vce_max = vce
end

* mean supply power over the last 0.5 ns of each code
let power_max = 0
let power_min = 1e9
let missed = 0
let code = 0
while code < 32
  let start = code*1e-9 + 0.5e-9
  let stop = code*1e-9 + 1e-9
  let code_power_mw = -1
  meas tran code_power_mw avg power from=$&start to=$&stop
  if code_power_mw lt 0
    let missed = missed + 1
  end
  if code_power_mw gt power_max
    let power_max = code_power_mw
  end
  if code_power_mw lt power_min
    let power_min = code_power_mw
  end
  let code = code + 1
end
echo "vce_max_v = $&vce_max"
echo "tap_vcb_min_v = $&vcb_min"
if missed = 0
  echo "power_mw = $&power_max"
  echo "power_min_mw = $&power_min"
else
  echo "power: $&missed code windows gave no mean"
end
.endc
.end
