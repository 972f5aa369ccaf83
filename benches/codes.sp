codes: supply power and Vce of every npn13G2 through all 32 codes

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/tap_interval.spice
.include $ROOT/spice/ddl_core.spice
.include $ROOT/spice/ddl.spice
.include $ROOT/benches/harness.spice

.include $ROOT/benches/code_steps.spice
.include $ROOT/benches/code_pins.spice

* default reltol: the bench reads DC levels, and 1e-4 costs twenty times the steps
.option method=gear reltol=1e-3

* straight to gmin stepping, as the line sweep does: Newton iteration from zero never converges on the whole line
.option noopiter
.save i(vcc) i(vdig) v(vcc) v(vdig) v(xdut.vbb) v(xdut.xcore.xint0.n) v(xdut.xcore.xint5.n) v(xdut.xcore.xint6.n) v(xdut.xcore.xint7.n)
+ v(xdut.xcore.xint1.n) v(xdut.xcore.xint2.n) v(xdut.xcore.xint3.n) v(xdut.xcore.xint4.n) v(xdut.xcore.xint0.p) v(xdut.xcore.xint5.p)
+ v(xdut.xcore.xint6.p) v(xdut.xcore.xint7.p) v(xdut.xcore.xint1.p) v(xdut.xcore.xint2.p) v(xdut.xcore.xint3.p) v(xdut.xcore.xint4.p)
+ v(xdut.xcore.xint0.xtap.en) v(xdut.xcore.xint0.xtap.ep) v(xdut.xcore.xint1.xtap.en) v(xdut.xcore.xint1.xtap.ep)
+ v(xdut.xcore.xint2.xtap.en) v(xdut.xcore.xint2.xtap.ep) v(xdut.xcore.xint3.xtap.en) v(xdut.xcore.xint3.xtap.ep)
+ v(xdut.xcore.xint4.xtap.en) v(xdut.xcore.xint4.xtap.ep) v(xdut.xcore.xint5.xtap.en) v(xdut.xcore.xint5.xtap.ep)
+ v(xdut.xcore.xint6.xtap.en) v(xdut.xcore.xint6.xtap.ep) v(xdut.xcore.xint7.xtap.en) v(xdut.xcore.xint7.xtap.ep) v(xdut.xin.emit)
+ v(xdut.xout.cn) v(xdut.xout.cp) v(xdut.xout.en) v(xdut.xout.ep) v(xdut.xout.c2n) v(xdut.xout.c2p)
+ v(xdut.xout.e2n) v(xdut.xout.e2p) v(xdut.xout.fout)

.control
set num_threads=1
tran 50p 32n 0 50p
let power = -(v(vcc)*i(vcc) + v(vdig)*i(vdig))*1000

* largest Vce of every npn13G2 over the whole run
let vce_max = -1
let vce = vecmax(v(vcc) - v(xdut.xin.emit))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint0.p) - v(xdut.xcore.xint0.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint0.n) - v(xdut.xcore.xint0.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint0.n) - v(xdut.xcore.xint0.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint0.p) - v(xdut.xcore.xint0.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint1.p) - v(xdut.xcore.xint1.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint1.n) - v(xdut.xcore.xint1.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint1.n) - v(xdut.xcore.xint1.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint1.p) - v(xdut.xcore.xint1.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint2.p) - v(xdut.xcore.xint2.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint2.n) - v(xdut.xcore.xint2.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint2.n) - v(xdut.xcore.xint2.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint2.p) - v(xdut.xcore.xint2.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint3.p) - v(xdut.xcore.xint3.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint3.n) - v(xdut.xcore.xint3.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint3.n) - v(xdut.xcore.xint3.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint3.p) - v(xdut.xcore.xint3.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint4.p) - v(xdut.xcore.xint4.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint4.n) - v(xdut.xcore.xint4.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint4.n) - v(xdut.xcore.xint4.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint4.p) - v(xdut.xcore.xint4.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint5.p) - v(xdut.xcore.xint5.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint5.n) - v(xdut.xcore.xint5.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint5.n) - v(xdut.xcore.xint5.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint5.p) - v(xdut.xcore.xint5.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint6.p) - v(xdut.xcore.xint6.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint6.n) - v(xdut.xcore.xint6.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint6.n) - v(xdut.xcore.xint6.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint6.p) - v(xdut.xcore.xint6.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint7.p) - v(xdut.xcore.xint7.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint7.n) - v(xdut.xcore.xint7.xtap.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint7.n) - v(xdut.xcore.xint7.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xcore.xint7.p) - v(xdut.xcore.xint7.xtap.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.cp) - v(xdut.xout.ep))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.cn) - v(xdut.xout.en))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.c2p) - v(xdut.xout.e2p))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(xdut.xout.c2n) - v(xdut.xout.e2n))
if vce gt vce_max
  let vce_max = vce
end
let vce = vecmax(v(vcc) - v(xdut.xout.fout))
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
if missed = 0
  echo "power_mw = $&power_max"
  echo "power_min_mw = $&power_min"
else
  echo "power: $&missed code windows gave no mean"
end
.endc
.end
