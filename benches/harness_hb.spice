* Bench harness of the whole hb delay line

* supplies and reference
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u

* device under test
xdut vcc 0 vdig rfin rfout iref sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7
+ mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16 mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 ddl_hb

* DC blocks to the 50 ohm ports
cblock_in src rfin 1n
cblock_out rfout load 1n
