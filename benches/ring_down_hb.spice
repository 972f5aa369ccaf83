* Ring-down of the hb delay line after a kick, shared by the ring-down benches

* Each bench places its code set as xcodes on the pins below before it includes this file.

* supplies
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u

* device under test
xdut vcc 0 vdig rfin rfout iref sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 ddl_hb

* 0.2 V, 5 ps kick from 50 ohm, RFOUT into 50 ohm
vkick kick 0 pulse(0 0.2 50p 5p 5p 1p 100n)
rsource kick source 50
cblock_in source rfin 1n
cblock_out rfout load 1n
rload load 0 50

* straight to gmin stepping, as the line sweep does
.option noopiter

.control
set num_threads=1

* Trapezoidal steps of 1 ps, since modes near the sections' 55 GHz cut-off need them. A mode inside the lines
* that terminal mu cannot see keeps its energy; the line's own response has left RFOUT by 0.5 ns.
option method=trap reltol=1e-3
save v(load)
tran 1p 2n 0 1p
linearize v(load)
let early = (time ge 0.25e-9) * (time lt 0.5e-9)
let late = (time ge 1.25e-9) * (time lt 1.5e-9)
let ring_decay = 10*log10(mean(v(load)^2*late)/mean(v(load)^2*early))
echo "ring_decay_db = $&ring_decay"
.endc
