* 16-tap code pin sources for the .ac benches, set from the weight bank's outputs

* The control section of benches/weight_bank_codes.spice sets every vcode source
* from the bank levels that benches/weight_bank_levels16.spice reads from Icarus.
.subckt weight_bank_pins16 VSS
+ SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11 SIGN12 SIGN13 SIGN14 SIGN15
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15
+ MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31
+ MAG32 MAG33 MAG34 MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47
+ MAG48 MAG49 MAG50 MAG51 MAG52 MAG53 MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63

* bank output cells, 1 kohm into each code pin
vcode_mag0 source_mag0 VSS dc 0
rcode_mag0 source_mag0 MAG0 1k
vcode_mag1 source_mag1 VSS dc 0
rcode_mag1 source_mag1 MAG1 1k
vcode_mag2 source_mag2 VSS dc 0
rcode_mag2 source_mag2 MAG2 1k
vcode_mag3 source_mag3 VSS dc 0
rcode_mag3 source_mag3 MAG3 1k
vcode_mag4 source_mag4 VSS dc 0
rcode_mag4 source_mag4 MAG4 1k
vcode_mag5 source_mag5 VSS dc 0
rcode_mag5 source_mag5 MAG5 1k
vcode_mag6 source_mag6 VSS dc 0
rcode_mag6 source_mag6 MAG6 1k
vcode_mag7 source_mag7 VSS dc 0
rcode_mag7 source_mag7 MAG7 1k
vcode_mag8 source_mag8 VSS dc 0
rcode_mag8 source_mag8 MAG8 1k
vcode_mag9 source_mag9 VSS dc 0
rcode_mag9 source_mag9 MAG9 1k
vcode_mag10 source_mag10 VSS dc 0
rcode_mag10 source_mag10 MAG10 1k
vcode_mag11 source_mag11 VSS dc 0
rcode_mag11 source_mag11 MAG11 1k
vcode_mag12 source_mag12 VSS dc 0
rcode_mag12 source_mag12 MAG12 1k
vcode_mag13 source_mag13 VSS dc 0
rcode_mag13 source_mag13 MAG13 1k
vcode_mag14 source_mag14 VSS dc 0
rcode_mag14 source_mag14 MAG14 1k
vcode_mag15 source_mag15 VSS dc 0
rcode_mag15 source_mag15 MAG15 1k
vcode_mag16 source_mag16 VSS dc 0
rcode_mag16 source_mag16 MAG16 1k
vcode_mag17 source_mag17 VSS dc 0
rcode_mag17 source_mag17 MAG17 1k
vcode_mag18 source_mag18 VSS dc 0
rcode_mag18 source_mag18 MAG18 1k
vcode_mag19 source_mag19 VSS dc 0
rcode_mag19 source_mag19 MAG19 1k
vcode_mag20 source_mag20 VSS dc 0
rcode_mag20 source_mag20 MAG20 1k
vcode_mag21 source_mag21 VSS dc 0
rcode_mag21 source_mag21 MAG21 1k
vcode_mag22 source_mag22 VSS dc 0
rcode_mag22 source_mag22 MAG22 1k
vcode_mag23 source_mag23 VSS dc 0
rcode_mag23 source_mag23 MAG23 1k
vcode_mag24 source_mag24 VSS dc 0
rcode_mag24 source_mag24 MAG24 1k
vcode_mag25 source_mag25 VSS dc 0
rcode_mag25 source_mag25 MAG25 1k
vcode_mag26 source_mag26 VSS dc 0
rcode_mag26 source_mag26 MAG26 1k
vcode_mag27 source_mag27 VSS dc 0
rcode_mag27 source_mag27 MAG27 1k
vcode_mag28 source_mag28 VSS dc 0
rcode_mag28 source_mag28 MAG28 1k
vcode_mag29 source_mag29 VSS dc 0
rcode_mag29 source_mag29 MAG29 1k
vcode_mag30 source_mag30 VSS dc 0
rcode_mag30 source_mag30 MAG30 1k
vcode_mag31 source_mag31 VSS dc 0
rcode_mag31 source_mag31 MAG31 1k
vcode_mag32 source_mag32 VSS dc 0
rcode_mag32 source_mag32 MAG32 1k
vcode_mag33 source_mag33 VSS dc 0
rcode_mag33 source_mag33 MAG33 1k
vcode_mag34 source_mag34 VSS dc 0
rcode_mag34 source_mag34 MAG34 1k
vcode_mag35 source_mag35 VSS dc 0
rcode_mag35 source_mag35 MAG35 1k
vcode_mag36 source_mag36 VSS dc 0
rcode_mag36 source_mag36 MAG36 1k
vcode_mag37 source_mag37 VSS dc 0
rcode_mag37 source_mag37 MAG37 1k
vcode_mag38 source_mag38 VSS dc 0
rcode_mag38 source_mag38 MAG38 1k
vcode_mag39 source_mag39 VSS dc 0
rcode_mag39 source_mag39 MAG39 1k
vcode_mag40 source_mag40 VSS dc 0
rcode_mag40 source_mag40 MAG40 1k
vcode_mag41 source_mag41 VSS dc 0
rcode_mag41 source_mag41 MAG41 1k
vcode_mag42 source_mag42 VSS dc 0
rcode_mag42 source_mag42 MAG42 1k
vcode_mag43 source_mag43 VSS dc 0
rcode_mag43 source_mag43 MAG43 1k
vcode_mag44 source_mag44 VSS dc 0
rcode_mag44 source_mag44 MAG44 1k
vcode_mag45 source_mag45 VSS dc 0
rcode_mag45 source_mag45 MAG45 1k
vcode_mag46 source_mag46 VSS dc 0
rcode_mag46 source_mag46 MAG46 1k
vcode_mag47 source_mag47 VSS dc 0
rcode_mag47 source_mag47 MAG47 1k
vcode_mag48 source_mag48 VSS dc 0
rcode_mag48 source_mag48 MAG48 1k
vcode_mag49 source_mag49 VSS dc 0
rcode_mag49 source_mag49 MAG49 1k
vcode_mag50 source_mag50 VSS dc 0
rcode_mag50 source_mag50 MAG50 1k
vcode_mag51 source_mag51 VSS dc 0
rcode_mag51 source_mag51 MAG51 1k
vcode_mag52 source_mag52 VSS dc 0
rcode_mag52 source_mag52 MAG52 1k
vcode_mag53 source_mag53 VSS dc 0
rcode_mag53 source_mag53 MAG53 1k
vcode_mag54 source_mag54 VSS dc 0
rcode_mag54 source_mag54 MAG54 1k
vcode_mag55 source_mag55 VSS dc 0
rcode_mag55 source_mag55 MAG55 1k
vcode_mag56 source_mag56 VSS dc 0
rcode_mag56 source_mag56 MAG56 1k
vcode_mag57 source_mag57 VSS dc 0
rcode_mag57 source_mag57 MAG57 1k
vcode_mag58 source_mag58 VSS dc 0
rcode_mag58 source_mag58 MAG58 1k
vcode_mag59 source_mag59 VSS dc 0
rcode_mag59 source_mag59 MAG59 1k
vcode_mag60 source_mag60 VSS dc 0
rcode_mag60 source_mag60 MAG60 1k
vcode_mag61 source_mag61 VSS dc 0
rcode_mag61 source_mag61 MAG61 1k
vcode_mag62 source_mag62 VSS dc 0
rcode_mag62 source_mag62 MAG62 1k
vcode_mag63 source_mag63 VSS dc 0
rcode_mag63 source_mag63 MAG63 1k
vcode_sign0 source_sign0 VSS dc 0
rcode_sign0 source_sign0 SIGN0 1k
vcode_sign1 source_sign1 VSS dc 0
rcode_sign1 source_sign1 SIGN1 1k
vcode_sign2 source_sign2 VSS dc 0
rcode_sign2 source_sign2 SIGN2 1k
vcode_sign3 source_sign3 VSS dc 0
rcode_sign3 source_sign3 SIGN3 1k
vcode_sign4 source_sign4 VSS dc 0
rcode_sign4 source_sign4 SIGN4 1k
vcode_sign5 source_sign5 VSS dc 0
rcode_sign5 source_sign5 SIGN5 1k
vcode_sign6 source_sign6 VSS dc 0
rcode_sign6 source_sign6 SIGN6 1k
vcode_sign7 source_sign7 VSS dc 0
rcode_sign7 source_sign7 SIGN7 1k
vcode_sign8 source_sign8 VSS dc 0
rcode_sign8 source_sign8 SIGN8 1k
vcode_sign9 source_sign9 VSS dc 0
rcode_sign9 source_sign9 SIGN9 1k
vcode_sign10 source_sign10 VSS dc 0
rcode_sign10 source_sign10 SIGN10 1k
vcode_sign11 source_sign11 VSS dc 0
rcode_sign11 source_sign11 SIGN11 1k
vcode_sign12 source_sign12 VSS dc 0
rcode_sign12 source_sign12 SIGN12 1k
vcode_sign13 source_sign13 VSS dc 0
rcode_sign13 source_sign13 SIGN13 1k
vcode_sign14 source_sign14 VSS dc 0
rcode_sign14 source_sign14 SIGN14 1k
vcode_sign15 source_sign15 VSS dc 0
rcode_sign15 source_sign15 SIGN15 1k
.ends weight_bank_pins16
