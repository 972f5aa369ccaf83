* Code pins of the 8-tap codes benches

* Each bench drives drive_sign and drive_mag0 to drive_mag3 before it includes this file.

* each code pin through 1 kohm
rsign0 drive_sign sign0 1k
rmag0 drive_mag0 mag0 1k
rmag1 drive_mag1 mag1 1k
rmag2 drive_mag2 mag2 1k
rmag3 drive_mag3 mag3 1k
rsign1 drive_sign sign1 1k
rmag4 drive_mag0 mag4 1k
rmag5 drive_mag1 mag5 1k
rmag6 drive_mag2 mag6 1k
rmag7 drive_mag3 mag7 1k
rsign2 drive_sign sign2 1k
rmag8 drive_mag0 mag8 1k
rmag9 drive_mag1 mag9 1k
rmag10 drive_mag2 mag10 1k
rmag11 drive_mag3 mag11 1k
rsign3 drive_sign sign3 1k
rmag12 drive_mag0 mag12 1k
rmag13 drive_mag1 mag13 1k
rmag14 drive_mag2 mag14 1k
rmag15 drive_mag3 mag15 1k
rsign4 drive_sign sign4 1k
rmag16 drive_mag0 mag16 1k
rmag17 drive_mag1 mag17 1k
rmag18 drive_mag2 mag18 1k
rmag19 drive_mag3 mag19 1k
rsign5 drive_sign sign5 1k
rmag20 drive_mag0 mag20 1k
rmag21 drive_mag1 mag21 1k
rmag22 drive_mag2 mag22 1k
rmag23 drive_mag3 mag23 1k
rsign6 drive_sign sign6 1k
rmag24 drive_mag0 mag24 1k
rmag25 drive_mag1 mag25 1k
rmag26 drive_mag2 mag26 1k
rmag27 drive_mag3 mag27 1k
rsign7 drive_sign sign7 1k
rmag28 drive_mag0 mag28 1k
rmag29 drive_mag1 mag29 1k
rmag30 drive_mag2 mag30 1k
rmag31 drive_mag3 mag31 1k

* quiet 50 ohm ports
rsource src 0 50
rload load 0 50
