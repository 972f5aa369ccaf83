* Full-scale code set

* every tap at +15, tied through 1 kohm
.subckt codes_full_scale VDIG VSS SIGN0 SIGN1 SIGN2 SIGN3 SIGN4 SIGN5 SIGN6 SIGN7
+ MAG0 MAG1 MAG2 MAG3 MAG4 MAG5 MAG6 MAG7 MAG8 MAG9 MAG10 MAG11 MAG12 MAG13 MAG14 MAG15 MAG16 MAG17 MAG18 MAG19 MAG20 MAG21 MAG22 MAG23 MAG24 MAG25 MAG26 MAG27 MAG28 MAG29 MAG30 MAG31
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
.ends codes_full_scale
