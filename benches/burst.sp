burst: Range A arrival of 2.0 and 4.0 GHz bursts

.include $ROOT/spice/inductor.spice
.include $ROOT/spice/ddl_core.spice
.include $ROOT/spice/ddl.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/weights_range_a.spice

* Range A codes
xcodes vdig 0 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 weights_range_a

* 2 ns raised-cosine bursts, 2.0 GHz from 0.5 ns and 4.0 GHz from 6.0 ns, 60 mV EMF
.param amp=0.06
bburst emf 0 v = amp * (
+ (time > 0.5n && time < 2.5n) * 0.5 * (1 - cos(2*pi*(time - 0.5n)/2n)) * sin(2*pi*2.0g*(time - 0.5n)) +
+ (time > 6.0n && time < 8.0n) * 0.5 * (1 - cos(2*pi*(time - 6.0n)/2n)) * sin(2*pi*4.0g*(time - 6.0n)))

* 30 ps edges, then 50 ohm
rslew emf slewed 1k
cslew slewed 0 13.6f
ebuffer drive 0 slewed 0 1
rsource drive src 50
rload load 0 50

.option method=trap reltol=1e-4
.save v(slewed) v(load)

.control
set num_threads=1

* 3 ps trapezoidal steps read arrival_diff_ps within 0.5 ps of 1 ps gear steps at typical, three times faster
tran 3p 12n 0 3p
linearize v(slewed) v(load)

* write the waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata burst.dat v(slewed) v(load)

* energy centroids, first window 0 to 5.5 ns, second 5.5 to 12 ns
let pin = v(slewed)^2
let pout = v(load)^2
let first = time lt 5.5n
let second = time ge 5.5n
let tin1 = mean(time*pin*first)/mean(pin*first)
let tin2 = mean(time*pin*second)/mean(pin*second)
let tout1 = mean(time*pout*first)/mean(pout*first)
let tout2 = mean(time*pout*second)/mean(pout*second)
let delay_2g = (tout1 - tin1)*1e12
let delay_4g = (tout2 - tin2)*1e12
let arrival = delay_4g - delay_2g
let gain_2g = 10*log10(mean(pout*first)/mean(pin*first)*4)
let gain_4g = 10*log10(mean(pout*second)/mean(pin*second)*4)
echo "delay_2g_ps = $&delay_2g"
echo "delay_4g_ps = $&delay_4g"
echo "burst_gain_2g_db = $&gain_2g"
echo "burst_gain_4g_db = $&gain_4g"
echo "arrival_diff_ps = $&arrival"
.endc
.end
