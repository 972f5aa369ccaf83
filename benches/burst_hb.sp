burst_hb: Range H arrival of 12.5 and 17.5 GHz bursts through the hb delay line

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/hb_tap_interval.spice
.include $ROOT/spice/ddl_hb_core.spice
.include $ROOT/spice/ddl_hb.spice
.include $ROOT/benches/harness_hb.spice
.include $ROOT/benches/weights_range_h.spice

* Range H codes, tied as the bank leaves them after reset at RANGE = 0
xcodes vdig 0 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 weights_range_h

* 1 ns raised-cosine bursts from 50 ohm, 12.5 GHz from 0.3 ns and 17.5 GHz from 2.0 ns, 60 mV EMF
.param amp=0.06
bburst emf 0 v = amp * (
+ (time > 0.3n && time < 1.3n) * 0.5 * (1 - cos(2*pi*(time - 0.3n)/1n)) * sin(2*pi*12.5g*(time - 0.3n)) +
+ (time > 2.0n && time < 3.0n) * 0.5 * (1 - cos(2*pi*(time - 2.0n)/1n)) * sin(2*pi*17.5g*(time - 2.0n)))
rsource emf src 50
rload load 0 50

.option method=trap reltol=1e-4

* straight to gmin stepping, as the line sweep does
.option noopiter
.save v(emf) v(load)

.control
set num_threads=1
* 1 ps trapezoidal steps read arrival_diff_ps 0.29 ps above 0.5 ps steps at typical, in 60 % of the time
tran 1p 4n 0 1p
linearize v(emf) v(load)

* write the waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(emf) v(load)

* energy centroids, first window to 1.9 ns, second from 1.9 ns
let pin = v(emf)^2
let pout = v(load)^2
let first = time lt 1.9n
let second = time ge 1.9n
let tin1 = mean(time*pin*first)/mean(pin*first)
let tin2 = mean(time*pin*second)/mean(pin*second)
let tout1 = mean(time*pout*first)/mean(pout*first)
let tout2 = mean(time*pout*second)/mean(pout*second)
let delay_low = (tout1 - tin1)*1e12
let delay_high = (tout2 - tin2)*1e12
let arrival = delay_high - delay_low
let gain_low = 10*log10(mean(pout*first)/mean(pin*first)*4)
let gain_high = 10*log10(mean(pout*second)/mean(pin*second)*4)
echo "delay_12g5_ps = $&delay_low"
echo "delay_17g5_ps = $&delay_high"
echo "burst_gain_12g5_db = $&gain_low"
echo "burst_gain_17g5_db = $&gain_high"
echo "arrival_diff_ps = $&arrival"
.endc
.end
