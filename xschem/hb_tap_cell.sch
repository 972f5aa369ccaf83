v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BASE}
C {iopin.sym} -400 40 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VBB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=SIGN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=MAG3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=MAG2}
C {iopin.sym} -400 320 0 0 {name=p9 lab=MAG1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=MAG0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDIG}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
T {Tap quad} 0 -260 0 0 0.40 0.40 {}
C {sg13g2_pr/npn13G2.sym} 0 -160 0 0 {name=QPB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -190 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=BASE}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 20 -160 0 1 {name=l4 lab=VSS}
T {4 x Nx=1: RE 7.1 ohm and IKF 9 mA in parallel for 1.5 mA at full scale, as four instances for four area-mismatch draws (Range H sigma near 1 to 1.5 ps)} 40 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 400 -160 0 0 {name=QPV[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 -160 0 0 {name=l6 lab=VBB}
C {lab_pin.sym} 420 -130 0 1 {name=l7 lab=EP}
C {lab_pin.sym} 420 -160 0 1 {name=l8 lab=VSS}
T {4 x Nx=1: RE 7.1 ohm and IKF 9 mA in parallel for 1.5 mA at full scale, as four instances for four area-mismatch draws (Range H sigma near 1 to 1.5 ps)} 440 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 800 -160 0 0 {name=QNB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -190 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 780 -160 0 0 {name=l10 lab=BASE}
C {lab_pin.sym} 820 -130 0 1 {name=l11 lab=EN}
C {lab_pin.sym} 820 -160 0 1 {name=l12 lab=VSS}
T {4 x Nx=1: RE 7.1 ohm and IKF 9 mA in parallel for 1.5 mA at full scale, as four instances for four area-mismatch draws (Range H sigma near 1 to 1.5 ps)} 840 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1200 -160 0 0 {name=QNV[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -190 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 1180 -160 0 0 {name=l14 lab=VBB}
C {lab_pin.sym} 1220 -130 0 1 {name=l15 lab=EN}
C {lab_pin.sym} 1220 -160 0 1 {name=l16 lab=VSS}
T {4 x Nx=1: RE 7.1 ohm and IKF 9 mA in parallel for 1.5 mA at full scale, as four instances for four area-mismatch draws (Range H sigma near 1 to 1.5 ps)} 1240 -225 0 0 0.20 0.20 {}
T {Tail DAC and local mirror} 0 40 0 0 0.40 0.40 {}
T {The steering switches are sg13_lv_nmos. An sg13_hv_nmos switch at VDIG 1.08 V and -40 C passes only 6 uA per 10 um with its source at 0.25 V.} 0 70 0 0 0.25 0.25 {}
T {Every switch sees at most VDIG on its gate and less than 0.5 V on drain and source.} 0 95 0 0 0.25 0.25 {}
T {The kit's MOS subcircuits compute junction areas and perimeters themselves when as = 0 (pre_layout = 1).} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MREF l=1u w=50u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {W/L 50: diode for the 100 uA IBIAS, Vgs 0.81 V} 40 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=MBLEEDP l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 1 {name=l21 lab=EP}
C {lab_pin.sym} 680 240 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 720 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 240 0 1 {name=l24 lab=VSS}
T {W 32u: 60 uA keep-alive into EP} 740 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=MBLEEDN l=1u w=32u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l25 lab=EN}
C {lab_pin.sym} 1180 240 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 240 0 1 {name=l28 lab=VSS}
T {W 32u: 60 uA keep-alive into EN} 1240 175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MSINKA0 l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l29 lab=SINK_A0}
C {lab_pin.sym} -20 440 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l32 lab=VSS}
T {one unit, W 54u: 0.1 mA, 54 um per 0.1 mA because Vds 0.3 V gives 7% less than the diode} 40 375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=MSWA0P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 350 0 1 {name=l33 lab=EP}
C {lab_pin.sym} 680 380 0 0 {name=l34 lab=A0_TO_P}
C {lab_pin.sym} 720 410 0 1 {name=l35 lab=SINK_A0}
C {lab_pin.sym} 720 380 0 1 {name=l36 lab=VSS}
T {W 4u: 70 mV drop at 0.1 mA at slow, 4 um per 0.1 mA} 740 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MSWA0N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l37 lab=EN}
C {lab_pin.sym} 1180 380 0 0 {name=l38 lab=A0_TO_N}
C {lab_pin.sym} 1220 410 0 1 {name=l39 lab=SINK_A0}
C {lab_pin.sym} 1220 380 0 1 {name=l40 lab=VSS}
T {W 4u: 70 mV drop at 0.1 mA at slow, 4 um per 0.1 mA} 1240 315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MSINKB0 l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l41 lab=SINK_B0}
C {lab_pin.sym} -20 640 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l44 lab=VSS}
T {one unit, W 54u: 0.1 mA, 54 um per 0.1 mA because Vds 0.3 V gives 7% less than the diode} 40 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=MSWB0P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l45 lab=EP}
C {lab_pin.sym} 680 580 0 0 {name=l46 lab=B0_TO_P}
C {lab_pin.sym} 720 610 0 1 {name=l47 lab=SINK_B0}
C {lab_pin.sym} 720 580 0 1 {name=l48 lab=VSS}
T {W 4u: 70 mV drop at 0.1 mA at slow, 4 um per 0.1 mA} 740 515 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MSWB0N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l49 lab=EN}
C {lab_pin.sym} 1180 580 0 0 {name=l50 lab=B0_TO_N}
C {lab_pin.sym} 1220 610 0 1 {name=l51 lab=SINK_B0}
C {lab_pin.sym} 1220 580 0 1 {name=l52 lab=VSS}
T {W 4u: 70 mV drop at 0.1 mA at slow, 4 um per 0.1 mA} 1240 515 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MSINKA1[1:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=SINK_A1}
C {lab_pin.sym} -20 840 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l56 lab=VSS}
T {2 units of W 54u: 0.2 mA; separate unit instances so that the halves of a clear bit match} 40 775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MSWA1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l57 lab=EP}
C {lab_pin.sym} 680 780 0 0 {name=l58 lab=A1_TO_P}
C {lab_pin.sym} 720 810 0 1 {name=l59 lab=SINK_A1}
C {lab_pin.sym} 720 780 0 1 {name=l60 lab=VSS}
T {W 8u: 70 mV drop at 0.2 mA at slow, 4 um per 0.1 mA} 740 715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MSWA1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l61 lab=EN}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=A1_TO_N}
C {lab_pin.sym} 1220 810 0 1 {name=l63 lab=SINK_A1}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=VSS}
T {W 8u: 70 mV drop at 0.2 mA at slow, 4 um per 0.1 mA} 1240 715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MSINKB1[1:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l65 lab=SINK_B1}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VSS}
T {2 units of W 54u: 0.2 mA; separate unit instances so that the halves of a clear bit match} 40 975 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 980 0 0 {name=MSWB1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 950 0 1 {name=l69 lab=EP}
C {lab_pin.sym} 680 980 0 0 {name=l70 lab=B1_TO_P}
C {lab_pin.sym} 720 1010 0 1 {name=l71 lab=SINK_B1}
C {lab_pin.sym} 720 980 0 1 {name=l72 lab=VSS}
T {W 8u: 70 mV drop at 0.2 mA at slow, 4 um per 0.1 mA} 740 915 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=MSWB1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l73 lab=EN}
C {lab_pin.sym} 1180 980 0 0 {name=l74 lab=B1_TO_N}
C {lab_pin.sym} 1220 1010 0 1 {name=l75 lab=SINK_B1}
C {lab_pin.sym} 1220 980 0 1 {name=l76 lab=VSS}
T {W 8u: 70 mV drop at 0.2 mA at slow, 4 um per 0.1 mA} 1240 915 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=MSINKA2[3:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1210 0 1 {name=l77 lab=SINK_A2}
C {lab_pin.sym} -20 1240 0 0 {name=l78 lab=IBIAS}
C {lab_pin.sym} 20 1270 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1240 0 1 {name=l80 lab=VSS}
T {4 units of W 54u: 0.4 mA; separate unit instances so that the halves of a clear bit match} 40 1175 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1180 0 0 {name=MSWA2P l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l81 lab=EP}
C {lab_pin.sym} 680 1180 0 0 {name=l82 lab=A2_TO_P}
C {lab_pin.sym} 720 1210 0 1 {name=l83 lab=SINK_A2}
C {lab_pin.sym} 720 1180 0 1 {name=l84 lab=VSS}
T {W 16u: 70 mV drop at 0.4 mA at slow, 4 um per 0.1 mA} 740 1115 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1180 0 0 {name=MSWA2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1150 0 1 {name=l85 lab=EN}
C {lab_pin.sym} 1180 1180 0 0 {name=l86 lab=A2_TO_N}
C {lab_pin.sym} 1220 1210 0 1 {name=l87 lab=SINK_A2}
C {lab_pin.sym} 1220 1180 0 1 {name=l88 lab=VSS}
T {W 16u: 70 mV drop at 0.4 mA at slow, 4 um per 0.1 mA} 1240 1115 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MSINKB2[3:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l89 lab=SINK_B2}
C {lab_pin.sym} -20 1440 0 0 {name=l90 lab=IBIAS}
C {lab_pin.sym} 20 1470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l92 lab=VSS}
T {4 units of W 54u: 0.4 mA; separate unit instances so that the halves of a clear bit match} 40 1375 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1380 0 0 {name=MSWB2P l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1350 0 1 {name=l93 lab=EP}
C {lab_pin.sym} 680 1380 0 0 {name=l94 lab=B2_TO_P}
C {lab_pin.sym} 720 1410 0 1 {name=l95 lab=SINK_B2}
C {lab_pin.sym} 720 1380 0 1 {name=l96 lab=VSS}
T {W 16u: 70 mV drop at 0.4 mA at slow, 4 um per 0.1 mA} 740 1315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1380 0 0 {name=MSWB2N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l97 lab=EN}
C {lab_pin.sym} 1180 1380 0 0 {name=l98 lab=B2_TO_N}
C {lab_pin.sym} 1220 1410 0 1 {name=l99 lab=SINK_B2}
C {lab_pin.sym} 1220 1380 0 1 {name=l100 lab=VSS}
T {W 16u: 70 mV drop at 0.4 mA at slow, 4 um per 0.1 mA} 1240 1315 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1640 0 0 {name=MSINKA3[7:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l101 lab=SINK_A3}
C {lab_pin.sym} -20 1640 0 0 {name=l102 lab=IBIAS}
C {lab_pin.sym} 20 1670 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1640 0 1 {name=l104 lab=VSS}
T {8 units of W 54u: 0.8 mA; separate unit instances so that the halves of a clear bit match} 40 1575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1580 0 0 {name=MSWA3P l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1550 0 1 {name=l105 lab=EP}
C {lab_pin.sym} 680 1580 0 0 {name=l106 lab=A3_TO_P}
C {lab_pin.sym} 720 1610 0 1 {name=l107 lab=SINK_A3}
C {lab_pin.sym} 720 1580 0 1 {name=l108 lab=VSS}
T {W 32u: 70 mV drop at 0.8 mA at slow, 4 um per 0.1 mA} 740 1515 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1580 0 0 {name=MSWA3N l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1550 0 1 {name=l109 lab=EN}
C {lab_pin.sym} 1180 1580 0 0 {name=l110 lab=A3_TO_N}
C {lab_pin.sym} 1220 1610 0 1 {name=l111 lab=SINK_A3}
C {lab_pin.sym} 1220 1580 0 1 {name=l112 lab=VSS}
T {W 32u: 70 mV drop at 0.8 mA at slow, 4 um per 0.1 mA} 1240 1515 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1840 0 0 {name=MSINKB3[7:0] l=1u w=54u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l113 lab=SINK_B3}
C {lab_pin.sym} -20 1840 0 0 {name=l114 lab=IBIAS}
C {lab_pin.sym} 20 1870 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1840 0 1 {name=l116 lab=VSS}
T {8 units of W 54u: 0.8 mA; separate unit instances so that the halves of a clear bit match} 40 1775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1780 0 0 {name=MSWB3P l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1750 0 1 {name=l117 lab=EP}
C {lab_pin.sym} 680 1780 0 0 {name=l118 lab=B3_TO_P}
C {lab_pin.sym} 720 1810 0 1 {name=l119 lab=SINK_B3}
C {lab_pin.sym} 720 1780 0 1 {name=l120 lab=VSS}
T {W 32u: 70 mV drop at 0.8 mA at slow, 4 um per 0.1 mA} 740 1715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1780 0 0 {name=MSWB3N l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1750 0 1 {name=l121 lab=EN}
C {lab_pin.sym} 1180 1780 0 0 {name=l122 lab=B3_TO_N}
C {lab_pin.sym} 1220 1810 0 1 {name=l123 lab=SINK_B3}
C {lab_pin.sym} 1220 1780 0 1 {name=l124 lab=VSS}
T {W 32u: 70 mV drop at 0.8 mA at slow, 4 um per 0.1 mA} 1240 1715 0 0 0.20 0.20 {}
T {Steering logic on VDIG} 1900 -260 0 0 0.40 0.40 {}
T {Logic is sg13_lv because it runs from the 1.08 to 1.32 V weight-bank supply.} 1900 -230 0 0 0.25 0.25 {}
T {Half A leaves EP only for a set bit with SIGN = 1. Half B joins EP only for a set bit with SIGN = 0.} 1900 -205 0 0 0.25 0.25 {}
T {The two gates of a bit share their MAG foot (FOOT0 to FOOT3), so no node between series nMOS can sit between two off devices.} 2200 -170 0 0 0.25 0.25 {}
T {Such a node has only leakage to set it, and ngspice lost the line's operating point on one under mismatch at the fast corner.} 2200 -145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -160 0 0 {name=MPSIGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l125 lab=SIGN_N}
C {lab_pin.sym} 1880 -160 0 0 {name=l126 lab=SIGN}
C {lab_pin.sym} 1920 -190 0 1 {name=l127 lab=VDIG}
C {lab_pin.sym} 1920 -160 0 1 {name=l128 lab=VDIG}
T {Static gate, minimum length} 1940 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -60 0 0 {name=MNSIGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -90 0 1 {name=l129 lab=SIGN_N}
C {lab_pin.sym} 1880 -60 0 0 {name=l130 lab=SIGN}
C {lab_pin.sym} 1920 -30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1920 -60 0 1 {name=l132 lab=VSS}
T {Static gate, minimum length} 1940 -125 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=MPA0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 90 0 1 {name=l133 lab=A0_TO_P}
C {lab_pin.sym} 1880 60 0 0 {name=l134 lab=MAG0}
C {lab_pin.sym} 1920 30 0 1 {name=l135 lab=VDIG}
C {lab_pin.sym} 1920 60 0 1 {name=l136 lab=VDIG}
T {Static gate, minimum length} 1940 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 60 0 0 {name=MPA0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l137 lab=A0_TO_P}
C {lab_pin.sym} 2180 60 0 0 {name=l138 lab=SIGN}
C {lab_pin.sym} 2220 30 0 1 {name=l139 lab=VDIG}
C {lab_pin.sym} 2220 60 0 1 {name=l140 lab=VDIG}
T {Static gate, minimum length} 2240 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=MNA0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l141 lab=A0_TO_P}
C {lab_pin.sym} 1880 160 0 0 {name=l142 lab=SIGN}
C {lab_pin.sym} 1920 190 0 1 {name=l143 lab=FOOT0}
C {lab_pin.sym} 1920 160 0 1 {name=l144 lab=VSS}
T {Series pair, twice the inverter width} 1940 95 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MNA0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 130 0 1 {name=l145 lab=FOOT0}
C {lab_pin.sym} 2180 160 0 0 {name=l146 lab=MAG0}
C {lab_pin.sym} 2220 190 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2220 160 0 1 {name=l148 lab=VSS}
T {Foot on MAG0, shared with the other half of the bit} 2240 95 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 1 {name=l149 lab=A0_TO_N}
C {lab_pin.sym} 2580 60 0 0 {name=l150 lab=A0_TO_P}
C {lab_pin.sym} 2620 30 0 1 {name=l151 lab=VDIG}
C {lab_pin.sym} 2620 60 0 1 {name=l152 lab=VDIG}
T {Static gate, minimum length} 2640 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 160 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 1 {name=l153 lab=A0_TO_N}
C {lab_pin.sym} 2580 160 0 0 {name=l154 lab=A0_TO_P}
C {lab_pin.sym} 2620 190 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2620 160 0 1 {name=l156 lab=VSS}
T {Static gate, minimum length} 2640 95 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MPB0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 1 {name=l157 lab=B0_TO_N}
C {lab_pin.sym} 1880 300 0 0 {name=l158 lab=MAG0}
C {lab_pin.sym} 1920 270 0 1 {name=l159 lab=VDIG}
C {lab_pin.sym} 1920 300 0 1 {name=l160 lab=VDIG}
T {Static gate, minimum length} 1940 235 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=MPB0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l161 lab=B0_TO_N}
C {lab_pin.sym} 2180 300 0 0 {name=l162 lab=SIGN_N}
C {lab_pin.sym} 2220 270 0 1 {name=l163 lab=VDIG}
C {lab_pin.sym} 2220 300 0 1 {name=l164 lab=VDIG}
T {Static gate, minimum length} 2240 235 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MNB0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l165 lab=B0_TO_N}
C {lab_pin.sym} 1880 400 0 0 {name=l166 lab=SIGN_N}
C {lab_pin.sym} 1920 430 0 1 {name=l167 lab=FOOT0}
C {lab_pin.sym} 1920 400 0 1 {name=l168 lab=VSS}
T {Series pair, twice the inverter width} 1940 335 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNB0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l169 lab=FOOT0}
C {lab_pin.sym} 2180 400 0 0 {name=l170 lab=MAG0}
C {lab_pin.sym} 2220 430 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l172 lab=VSS}
T {Foot on MAG0, shared with the other half of the bit} 2240 335 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l173 lab=B0_TO_P}
C {lab_pin.sym} 2580 300 0 0 {name=l174 lab=B0_TO_N}
C {lab_pin.sym} 2620 270 0 1 {name=l175 lab=VDIG}
C {lab_pin.sym} 2620 300 0 1 {name=l176 lab=VDIG}
T {Static gate, minimum length} 2640 235 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l177 lab=B0_TO_P}
C {lab_pin.sym} 2580 400 0 0 {name=l178 lab=B0_TO_N}
C {lab_pin.sym} 2620 430 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2620 400 0 1 {name=l180 lab=VSS}
T {Static gate, minimum length} 2640 335 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 540 0 0 {name=MPA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l181 lab=A1_TO_P}
C {lab_pin.sym} 1880 540 0 0 {name=l182 lab=MAG1}
C {lab_pin.sym} 1920 510 0 1 {name=l183 lab=VDIG}
C {lab_pin.sym} 1920 540 0 1 {name=l184 lab=VDIG}
T {Static gate, minimum length} 1940 475 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 540 0 0 {name=MPA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l185 lab=A1_TO_P}
C {lab_pin.sym} 2180 540 0 0 {name=l186 lab=SIGN}
C {lab_pin.sym} 2220 510 0 1 {name=l187 lab=VDIG}
C {lab_pin.sym} 2220 540 0 1 {name=l188 lab=VDIG}
T {Static gate, minimum length} 2240 475 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 640 0 0 {name=MNA1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 610 0 1 {name=l189 lab=A1_TO_P}
C {lab_pin.sym} 1880 640 0 0 {name=l190 lab=SIGN}
C {lab_pin.sym} 1920 670 0 1 {name=l191 lab=FOOT1}
C {lab_pin.sym} 1920 640 0 1 {name=l192 lab=VSS}
T {Series pair, twice the inverter width} 1940 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 640 0 0 {name=MNA1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 610 0 1 {name=l193 lab=FOOT1}
C {lab_pin.sym} 2180 640 0 0 {name=l194 lab=MAG1}
C {lab_pin.sym} 2220 670 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2220 640 0 1 {name=l196 lab=VSS}
T {Foot on MAG1, shared with the other half of the bit} 2240 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 540 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l197 lab=A1_TO_N}
C {lab_pin.sym} 2580 540 0 0 {name=l198 lab=A1_TO_P}
C {lab_pin.sym} 2620 510 0 1 {name=l199 lab=VDIG}
C {lab_pin.sym} 2620 540 0 1 {name=l200 lab=VDIG}
T {Static gate, minimum length} 2640 475 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 640 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l201 lab=A1_TO_N}
C {lab_pin.sym} 2580 640 0 0 {name=l202 lab=A1_TO_P}
C {lab_pin.sym} 2620 670 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2620 640 0 1 {name=l204 lab=VSS}
T {Static gate, minimum length} 2640 575 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 780 0 0 {name=MPB1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 810 0 1 {name=l205 lab=B1_TO_N}
C {lab_pin.sym} 1880 780 0 0 {name=l206 lab=MAG1}
C {lab_pin.sym} 1920 750 0 1 {name=l207 lab=VDIG}
C {lab_pin.sym} 1920 780 0 1 {name=l208 lab=VDIG}
T {Static gate, minimum length} 1940 715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 780 0 0 {name=MPB1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 810 0 1 {name=l209 lab=B1_TO_N}
C {lab_pin.sym} 2180 780 0 0 {name=l210 lab=SIGN_N}
C {lab_pin.sym} 2220 750 0 1 {name=l211 lab=VDIG}
C {lab_pin.sym} 2220 780 0 1 {name=l212 lab=VDIG}
T {Static gate, minimum length} 2240 715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 880 0 0 {name=MNB1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 850 0 1 {name=l213 lab=B1_TO_N}
C {lab_pin.sym} 1880 880 0 0 {name=l214 lab=SIGN_N}
C {lab_pin.sym} 1920 910 0 1 {name=l215 lab=FOOT1}
C {lab_pin.sym} 1920 880 0 1 {name=l216 lab=VSS}
T {Series pair, twice the inverter width} 1940 815 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 880 0 0 {name=MNB1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 850 0 1 {name=l217 lab=FOOT1}
C {lab_pin.sym} 2180 880 0 0 {name=l218 lab=MAG1}
C {lab_pin.sym} 2220 910 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2220 880 0 1 {name=l220 lab=VSS}
T {Foot on MAG1, shared with the other half of the bit} 2240 815 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 780 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 1 {name=l221 lab=B1_TO_P}
C {lab_pin.sym} 2580 780 0 0 {name=l222 lab=B1_TO_N}
C {lab_pin.sym} 2620 750 0 1 {name=l223 lab=VDIG}
C {lab_pin.sym} 2620 780 0 1 {name=l224 lab=VDIG}
T {Static gate, minimum length} 2640 715 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 880 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 850 0 1 {name=l225 lab=B1_TO_P}
C {lab_pin.sym} 2580 880 0 0 {name=l226 lab=B1_TO_N}
C {lab_pin.sym} 2620 910 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2620 880 0 1 {name=l228 lab=VSS}
T {Static gate, minimum length} 2640 815 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1020 0 0 {name=MPA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1050 0 1 {name=l229 lab=A2_TO_P}
C {lab_pin.sym} 1880 1020 0 0 {name=l230 lab=MAG2}
C {lab_pin.sym} 1920 990 0 1 {name=l231 lab=VDIG}
C {lab_pin.sym} 1920 1020 0 1 {name=l232 lab=VDIG}
T {Static gate, minimum length} 1940 955 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1020 0 0 {name=MPA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1050 0 1 {name=l233 lab=A2_TO_P}
C {lab_pin.sym} 2180 1020 0 0 {name=l234 lab=SIGN}
C {lab_pin.sym} 2220 990 0 1 {name=l235 lab=VDIG}
C {lab_pin.sym} 2220 1020 0 1 {name=l236 lab=VDIG}
T {Static gate, minimum length} 2240 955 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1120 0 0 {name=MNA2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1090 0 1 {name=l237 lab=A2_TO_P}
C {lab_pin.sym} 1880 1120 0 0 {name=l238 lab=SIGN}
C {lab_pin.sym} 1920 1150 0 1 {name=l239 lab=FOOT2}
C {lab_pin.sym} 1920 1120 0 1 {name=l240 lab=VSS}
T {Series pair, twice the inverter width} 1940 1055 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1120 0 0 {name=MNA2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1090 0 1 {name=l241 lab=FOOT2}
C {lab_pin.sym} 2180 1120 0 0 {name=l242 lab=MAG2}
C {lab_pin.sym} 2220 1150 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2220 1120 0 1 {name=l244 lab=VSS}
T {Foot on MAG2, shared with the other half of the bit} 2240 1055 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1020 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=l245 lab=A2_TO_N}
C {lab_pin.sym} 2580 1020 0 0 {name=l246 lab=A2_TO_P}
C {lab_pin.sym} 2620 990 0 1 {name=l247 lab=VDIG}
C {lab_pin.sym} 2620 1020 0 1 {name=l248 lab=VDIG}
T {Static gate, minimum length} 2640 955 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1120 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1090 0 1 {name=l249 lab=A2_TO_N}
C {lab_pin.sym} 2580 1120 0 0 {name=l250 lab=A2_TO_P}
C {lab_pin.sym} 2620 1150 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l252 lab=VSS}
T {Static gate, minimum length} 2640 1055 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1260 0 0 {name=MPB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1290 0 1 {name=l253 lab=B2_TO_N}
C {lab_pin.sym} 1880 1260 0 0 {name=l254 lab=MAG2}
C {lab_pin.sym} 1920 1230 0 1 {name=l255 lab=VDIG}
C {lab_pin.sym} 1920 1260 0 1 {name=l256 lab=VDIG}
T {Static gate, minimum length} 1940 1195 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1260 0 0 {name=MPB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1290 0 1 {name=l257 lab=B2_TO_N}
C {lab_pin.sym} 2180 1260 0 0 {name=l258 lab=SIGN_N}
C {lab_pin.sym} 2220 1230 0 1 {name=l259 lab=VDIG}
C {lab_pin.sym} 2220 1260 0 1 {name=l260 lab=VDIG}
T {Static gate, minimum length} 2240 1195 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1360 0 0 {name=MNB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1330 0 1 {name=l261 lab=B2_TO_N}
C {lab_pin.sym} 1880 1360 0 0 {name=l262 lab=SIGN_N}
C {lab_pin.sym} 1920 1390 0 1 {name=l263 lab=FOOT2}
C {lab_pin.sym} 1920 1360 0 1 {name=l264 lab=VSS}
T {Series pair, twice the inverter width} 1940 1295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1360 0 0 {name=MNB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1330 0 1 {name=l265 lab=FOOT2}
C {lab_pin.sym} 2180 1360 0 0 {name=l266 lab=MAG2}
C {lab_pin.sym} 2220 1390 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2220 1360 0 1 {name=l268 lab=VSS}
T {Foot on MAG2, shared with the other half of the bit} 2240 1295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1290 0 1 {name=l269 lab=B2_TO_P}
C {lab_pin.sym} 2580 1260 0 0 {name=l270 lab=B2_TO_N}
C {lab_pin.sym} 2620 1230 0 1 {name=l271 lab=VDIG}
C {lab_pin.sym} 2620 1260 0 1 {name=l272 lab=VDIG}
T {Static gate, minimum length} 2640 1195 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1360 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1330 0 1 {name=l273 lab=B2_TO_P}
C {lab_pin.sym} 2580 1360 0 0 {name=l274 lab=B2_TO_N}
C {lab_pin.sym} 2620 1390 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2620 1360 0 1 {name=l276 lab=VSS}
T {Static gate, minimum length} 2640 1295 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1500 0 0 {name=MPA3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1530 0 1 {name=l277 lab=A3_TO_P}
C {lab_pin.sym} 1880 1500 0 0 {name=l278 lab=MAG3}
C {lab_pin.sym} 1920 1470 0 1 {name=l279 lab=VDIG}
C {lab_pin.sym} 1920 1500 0 1 {name=l280 lab=VDIG}
T {Static gate, minimum length} 1940 1435 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1500 0 0 {name=MPA3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 1 {name=l281 lab=A3_TO_P}
C {lab_pin.sym} 2180 1500 0 0 {name=l282 lab=SIGN}
C {lab_pin.sym} 2220 1470 0 1 {name=l283 lab=VDIG}
C {lab_pin.sym} 2220 1500 0 1 {name=l284 lab=VDIG}
T {Static gate, minimum length} 2240 1435 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1600 0 0 {name=MNA3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1570 0 1 {name=l285 lab=A3_TO_P}
C {lab_pin.sym} 1880 1600 0 0 {name=l286 lab=SIGN}
C {lab_pin.sym} 1920 1630 0 1 {name=l287 lab=FOOT3}
C {lab_pin.sym} 1920 1600 0 1 {name=l288 lab=VSS}
T {Series pair, twice the inverter width} 1940 1535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MNA3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l289 lab=FOOT3}
C {lab_pin.sym} 2180 1600 0 0 {name=l290 lab=MAG3}
C {lab_pin.sym} 2220 1630 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2220 1600 0 1 {name=l292 lab=VSS}
T {Foot on MAG3, shared with the other half of the bit} 2240 1535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1530 0 1 {name=l293 lab=A3_TO_N}
C {lab_pin.sym} 2580 1500 0 0 {name=l294 lab=A3_TO_P}
C {lab_pin.sym} 2620 1470 0 1 {name=l295 lab=VDIG}
C {lab_pin.sym} 2620 1500 0 1 {name=l296 lab=VDIG}
T {Static gate, minimum length} 2640 1435 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l297 lab=A3_TO_N}
C {lab_pin.sym} 2580 1600 0 0 {name=l298 lab=A3_TO_P}
C {lab_pin.sym} 2620 1630 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2620 1600 0 1 {name=l300 lab=VSS}
T {Static gate, minimum length} 2640 1535 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1740 0 0 {name=MPB3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1770 0 1 {name=l301 lab=B3_TO_N}
C {lab_pin.sym} 1880 1740 0 0 {name=l302 lab=MAG3}
C {lab_pin.sym} 1920 1710 0 1 {name=l303 lab=VDIG}
C {lab_pin.sym} 1920 1740 0 1 {name=l304 lab=VDIG}
T {Static gate, minimum length} 1940 1675 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1740 0 0 {name=MPB3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l305 lab=B3_TO_N}
C {lab_pin.sym} 2180 1740 0 0 {name=l306 lab=SIGN_N}
C {lab_pin.sym} 2220 1710 0 1 {name=l307 lab=VDIG}
C {lab_pin.sym} 2220 1740 0 1 {name=l308 lab=VDIG}
T {Static gate, minimum length} 2240 1675 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1840 0 0 {name=MNB3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1810 0 1 {name=l309 lab=B3_TO_N}
C {lab_pin.sym} 1880 1840 0 0 {name=l310 lab=SIGN_N}
C {lab_pin.sym} 1920 1870 0 1 {name=l311 lab=FOOT3}
C {lab_pin.sym} 1920 1840 0 1 {name=l312 lab=VSS}
T {Series pair, twice the inverter width} 1940 1775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1840 0 0 {name=MNB3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1810 0 1 {name=l313 lab=FOOT3}
C {lab_pin.sym} 2180 1840 0 0 {name=l314 lab=MAG3}
C {lab_pin.sym} 2220 1870 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2220 1840 0 1 {name=l316 lab=VSS}
T {Foot on MAG3, shared with the other half of the bit} 2240 1775 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1740 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l317 lab=B3_TO_P}
C {lab_pin.sym} 2580 1740 0 0 {name=l318 lab=B3_TO_N}
C {lab_pin.sym} 2620 1710 0 1 {name=l319 lab=VDIG}
C {lab_pin.sym} 2620 1740 0 1 {name=l320 lab=VDIG}
T {Static gate, minimum length} 2640 1675 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1840 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1810 0 1 {name=l321 lab=B3_TO_P}
C {lab_pin.sym} 2580 1840 0 0 {name=l322 lab=B3_TO_N}
C {lab_pin.sym} 2620 1870 0 1 {name=l323 lab=VSS}
C {lab_pin.sym} 2620 1840 0 1 {name=l324 lab=VSS}
T {Static gate, minimum length} 2640 1775 0 0 0.20 0.20 {}
T {VBB decoupling and node padding} 3300 -260 0 0 0.40 0.40 {}
T {Cw capacitors are estimated wire loads, not devices. They are about half of what the line's drawn cell adds (40 fF on BASE, 64 fF on OUTP and OUTN at 3 GHz), since the quad is half its size.} 3300 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -160 0 0 {name=CVBB[3:0] model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -190 0 0 {name=l325 lab=VBB}
C {lab_pin.sym} 3300 -130 0 0 {name=l326 lab=VSS}
T {4 x 29 um squares as in the line's cell: 5.0 pF, 2 ohm at 15 GHz, holds the VBB-side bases at AC ground} 3340 -225 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 3300 60 0 0 {name=CPADBASE model=cap_cmim w=6.08e-6 l=6.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 30 0 0 {name=l327 lab=BASE}
C {lab_pin.sym} 3300 90 0 0 {name=l328 lab=VSS}
T {56 fF: with 38 to 39 fF of devices and the 20 fF wire estimate, BASE is 115 fF at typical. Retrim on the extracted cell.} 3340 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4000 60 0 0 {name=CPADOUTP model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 30 0 0 {name=l329 lab=PADP}
C {lab_pin.sym} 4000 90 0 0 {name=l330 lab=VSS}
T {55 fF behind RPADP: with about 30 fF of devices and rppd and the 30 fF wire estimate, OUTP is 115 fF at code 0 and 110 to 119 fF at full scale} 4040 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4700 60 0 0 {name=CPADOUTN model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4700 30 0 0 {name=l331 lab=PADN}
C {lab_pin.sym} 4700 90 0 0 {name=l332 lab=VSS}
T {55 fF behind RPADN: with about 30 fF of devices and rppd and the 30 fF wire estimate, OUTN is 115 fF at code 0 and 110 to 119 fF at full scale} 4740 -5 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4000 -60 0 0 {name=RPADP w=20e-6 l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -90 0 0 {name=lpadP1 lab=OUTP}
C {lab_pin.sym} 4000 -30 0 0 {name=lpadP2 lab=PADP}
T {12 ohm: the quad alone takes its collector conductance down to -0.33 mS near 30 GHz at full scale, and 12 ohm holds it above -0.02 mS from 0.5 to 60 GHz with half the in-band loss of 24 ohm, the line's damping scaled to 55 GHz} 4040 -125 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4700 -60 0 0 {name=RPADN w=20e-6 l=0.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4700 -90 0 0 {name=lpadN1 lab=OUTN}
C {lab_pin.sym} 4700 -30 0 0 {name=lpadN2 lab=PADN}
T {12 ohm: the quad alone takes its collector conductance down to -0.33 mS near 30 GHz at full scale, and 12 ohm holds it above -0.02 mS from 0.5 to 60 GHz with half the in-band loss of 24 ohm, the line's damping scaled to 55 GHz} 4740 -125 0 0 0.20 0.20 {}
C {capa.sym} 3300 300 0 0 {name=CwBASE m=1 value=20f}
C {lab_pin.sym} 3300 270 0 1 {name=lw1 lab=BASE}
C {lab_pin.sym} 3300 330 0 1 {name=lw2 lab=VSS}
T {wire estimate, BASE across both line-side devices to the cell edges} 3260 350 0 0 0.20 0.20 {}
C {capa.sym} 4000 300 0 0 {name=CwOUTP m=1 value=30f}
C {lab_pin.sym} 4000 270 0 1 {name=lw3 lab=OUTP}
C {lab_pin.sym} 4000 330 0 1 {name=lw4 lab=VSS}
T {wire estimate, OUTP over the quad to the cell edges} 3960 350 0 0 0.20 0.20 {}
C {capa.sym} 4700 300 0 0 {name=CwOUTN m=1 value=30f}
C {lab_pin.sym} 4700 270 0 1 {name=lw5 lab=OUTN}
C {lab_pin.sym} 4700 330 0 1 {name=lw6 lab=VSS}
T {wire estimate, OUTN over the quad to the cell edges} 4660 350 0 0 0.20 0.20 {}
C {capa.sym} 5400 300 0 0 {name=CwEP m=1 value=20f}
C {lab_pin.sym} 5400 270 0 1 {name=lw7 lab=EP}
C {lab_pin.sym} 5400 330 0 1 {name=lw8 lab=VSS}
T {wire estimate, EP from the quad to the switches} 5360 350 0 0 0.20 0.20 {}
C {capa.sym} 6100 300 0 0 {name=CwEN m=1 value=20f}
C {lab_pin.sym} 6100 270 0 1 {name=lw9 lab=EN}
C {lab_pin.sym} 6100 330 0 1 {name=lw10 lab=VSS}
T {wire estimate, EN from the quad to the switches} 6060 350 0 0 0.20 0.20 {}
