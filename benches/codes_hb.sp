codes_hb: supply power, Vce of every npn13G2 and tap Vcb of the hb delay line through all 32 codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/harness_hb.spice

.include $ROOT/benches/code_steps.spice
.include $ROOT/benches/code_pins.spice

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
