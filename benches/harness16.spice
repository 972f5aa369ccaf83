* Bench harness of the 16-tap delay line

* supplies and reference
vcc vcc 0 {vdd}
vdig vdig 0 {vdig}
iref vcc iref 100u

* device under test
xdut vcc 0 vdig rfin rfout iref sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11 sign12
+ sign13 sign14 sign15 mag0 mag1 mag2 mag3 mag4 mag5 mag6 mag7 mag8 mag9 mag10 mag11 mag12 mag13 mag14 mag15 mag16
+ mag17 mag18 mag19 mag20 mag21 mag22 mag23 mag24 mag25 mag26 mag27 mag28 mag29 mag30 mag31 mag32 mag33 mag34 mag35
+ mag36 mag37 mag38 mag39 mag40 mag41 mag42 mag43 mag44 mag45 mag46 mag47 mag48 mag49 mag50 mag51 mag52 mag53 mag54
+ mag55 mag56 mag57 mag58 mag59 mag60 mag61 mag62 mag63 ddl16

* DC blocks to the 50 ohm ports
cblock_in src rfin 1n
cblock_out rfout load 1n
