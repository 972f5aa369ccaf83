* Full-scale code set of the 16-tap line

* every tap at +15, tied through 1 kohm
.subckt codes_full_scale16 VDIG VSS SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7 SIGN8 SIGN9 SIGN10 SIGN11
+ SIGN12 SIGN13 SIGN14 SIGN15 MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15
+ MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31 MAG32 MAG33 MAG34
+ MAG35 MAG36 MAG37 MAG38 MAG39 MAG40 MAG41 MAG42 MAG43 MAG44 MAG45 MAG46 MAG47 MAG48 MAG49 MAG50 MAG51 MAG52 MAG53
+ MAG54 MAG55 MAG56 MAG57 MAG58 MAG59 MAG60 MAG61 MAG62 MAG63
rsign0 SIGN0 VSS 1k
rmag0 MAG0 VDIG 1k
rmag1 MAG1 VDIG 1k
rmag2 MAG2 VDIG 1k
rmag3 MAG3 VDIG 1k
rsign1 SIGN1 VSS 1k
rmag4 MAG4 VDIG 1k
rmag5 MAG5 VDIG 1k
rmag6 MAG6 VDIG 1k
rmag7 MAG7 VDIG 1k
rsign2 SIGN2 VSS 1k
rmag8 MAG8 VDIG 1k
rmag9 MAG9 VDIG 1k
rmag10 MAG10 VDIG 1k
rmag11 MAG11 VDIG 1k
rsign3 SIGN3 VSS 1k
rmag12 MAG12 VDIG 1k
rmag13 MAG13 VDIG 1k
rmag14 MAG14 VDIG 1k
rmag15 MAG15 VDIG 1k
rsign4 SIGN4 VSS 1k
rmag16 MAG16 VDIG 1k
rmag17 MAG17 VDIG 1k
rmag18 MAG18 VDIG 1k
rmag19 MAG19 VDIG 1k
rsign5 SIGN5 VSS 1k
rmag20 MAG20 VDIG 1k
rmag21 MAG21 VDIG 1k
rmag22 MAG22 VDIG 1k
rmag23 MAG23 VDIG 1k
rsign6 SIGN6 VSS 1k
rmag24 MAG24 VDIG 1k
rmag25 MAG25 VDIG 1k
rmag26 MAG26 VDIG 1k
rmag27 MAG27 VDIG 1k
rsign7 SIGN7 VSS 1k
rmag28 MAG28 VDIG 1k
rmag29 MAG29 VDIG 1k
rmag30 MAG30 VDIG 1k
rmag31 MAG31 VDIG 1k
rsign8 SIGN8 VSS 1k
rmag32 MAG32 VDIG 1k
rmag33 MAG33 VDIG 1k
rmag34 MAG34 VDIG 1k
rmag35 MAG35 VDIG 1k
rsign9 SIGN9 VSS 1k
rmag36 MAG36 VDIG 1k
rmag37 MAG37 VDIG 1k
rmag38 MAG38 VDIG 1k
rmag39 MAG39 VDIG 1k
rsign10 SIGN10 VSS 1k
rmag40 MAG40 VDIG 1k
rmag41 MAG41 VDIG 1k
rmag42 MAG42 VDIG 1k
rmag43 MAG43 VDIG 1k
rsign11 SIGN11 VSS 1k
rmag44 MAG44 VDIG 1k
rmag45 MAG45 VDIG 1k
rmag46 MAG46 VDIG 1k
rmag47 MAG47 VDIG 1k
rsign12 SIGN12 VSS 1k
rmag48 MAG48 VDIG 1k
rmag49 MAG49 VDIG 1k
rmag50 MAG50 VDIG 1k
rmag51 MAG51 VDIG 1k
rsign13 SIGN13 VSS 1k
rmag52 MAG52 VDIG 1k
rmag53 MAG53 VDIG 1k
rmag54 MAG54 VDIG 1k
rmag55 MAG55 VDIG 1k
rsign14 SIGN14 VSS 1k
rmag56 MAG56 VDIG 1k
rmag57 MAG57 VDIG 1k
rmag58 MAG58 VDIG 1k
rmag59 MAG59 VDIG 1k
rsign15 SIGN15 VSS 1k
rmag60 MAG60 VDIG 1k
rmag61 MAG61 VDIG 1k
rmag62 MAG62 VDIG 1k
rmag63 MAG63 VDIG 1k
.ends codes_full_scale16
