v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current bias of the 16-tap line} -400 -400 0 0 0.3 0.3 {}
T {Mirrors of IREF for the sixteen taps and the two buffers. Cw capacitors are estimated wire loads, not devices.} -400 -360 0 0 0.3 0.3 {}
T {The taps run at 62.5 uA and the input follower at 50 uA of the bias tree's 100 uA, which pays for 110 uA into the output buffer within 130 mW.} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=IREF}
C {iopin.sym} -300 120 0 0 {name=p4 lab=IB_TAP0}
C {iopin.sym} -300 160 0 0 {name=p5 lab=IB_TAP1}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IB_TAP2}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IB_TAP3}
C {iopin.sym} -300 280 0 0 {name=p8 lab=IB_TAP4}
C {iopin.sym} -300 320 0 0 {name=p9 lab=IB_TAP5}
C {iopin.sym} -300 360 0 0 {name=p10 lab=IB_TAP6}
C {iopin.sym} -300 400 0 0 {name=p11 lab=IB_TAP7}
C {iopin.sym} -300 440 0 0 {name=p12 lab=IB_TAP8}
C {iopin.sym} -300 480 0 0 {name=p13 lab=IB_TAP9}
C {iopin.sym} -300 520 0 0 {name=p14 lab=IB_TAP10}
C {iopin.sym} -300 560 0 0 {name=p15 lab=IB_TAP11}
C {iopin.sym} -300 600 0 0 {name=p16 lab=IB_TAP12}
C {iopin.sym} -300 640 0 0 {name=p17 lab=IB_TAP13}
C {iopin.sym} -300 680 0 0 {name=p18 lab=IB_TAP14}
C {iopin.sym} -300 720 0 0 {name=p19 lab=IB_TAP15}
C {iopin.sym} -300 760 0 0 {name=p20 lab=IB_IN}
C {iopin.sym} -300 800 0 0 {name=p21 lab=IB_OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MNP l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=PG}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {100 uA into the PMOS reference, a copy of the bias tree's input diode} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MPREF l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} 780 100 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 820 130 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 820 100 0 1 {name=l8 lab=VCC}
T {PMOS reference at 100 uA, the bias tree's own size} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP0 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 1480 100 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 1520 130 0 1 {name=l11 lab=IB_TAP0}
C {lab_pin.sym} 1520 100 0 1 {name=l12 lab=VCC}
T {IB_TAP0: 62.5 uA, own instance for its own mismatch} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=MP1 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 2180 100 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 2220 130 0 1 {name=l15 lab=IB_TAP1}
C {lab_pin.sym} 2220 100 0 1 {name=l16 lab=VCC}
T {IB_TAP1: 62.5 uA, own instance for its own mismatch} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 100 0 0 {name=MP2 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 2880 100 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 2920 130 0 1 {name=l19 lab=IB_TAP2}
C {lab_pin.sym} 2920 100 0 1 {name=l20 lab=VCC}
T {IB_TAP2: 62.5 uA, own instance for its own mismatch} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MP3 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 80 420 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 120 450 0 1 {name=l23 lab=IB_TAP3}
C {lab_pin.sym} 120 420 0 1 {name=l24 lab=VCC}
T {IB_TAP3: 62.5 uA, own instance for its own mismatch} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 420 0 0 {name=MP4 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 780 420 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 820 450 0 1 {name=l27 lab=IB_TAP4}
C {lab_pin.sym} 820 420 0 1 {name=l28 lab=VCC}
T {IB_TAP4: 62.5 uA, own instance for its own mismatch} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 420 0 0 {name=MP5 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l29 lab=VCC}
C {lab_pin.sym} 1480 420 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 1520 450 0 1 {name=l31 lab=IB_TAP5}
C {lab_pin.sym} 1520 420 0 1 {name=l32 lab=VCC}
T {IB_TAP5: 62.5 uA, own instance for its own mismatch} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 420 0 0 {name=MP6 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l33 lab=VCC}
C {lab_pin.sym} 2180 420 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 2220 450 0 1 {name=l35 lab=IB_TAP6}
C {lab_pin.sym} 2220 420 0 1 {name=l36 lab=VCC}
T {IB_TAP6: 62.5 uA, own instance for its own mismatch} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 420 0 0 {name=MP7 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 390 0 1 {name=l37 lab=VCC}
C {lab_pin.sym} 2880 420 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 2920 450 0 1 {name=l39 lab=IB_TAP7}
C {lab_pin.sym} 2920 420 0 1 {name=l40 lab=VCC}
T {IB_TAP7: 62.5 uA, own instance for its own mismatch} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 740 0 0 {name=MP8 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 80 740 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 120 770 0 1 {name=l43 lab=IB_TAP8}
C {lab_pin.sym} 120 740 0 1 {name=l44 lab=VCC}
T {IB_TAP8: 62.5 uA, own instance for its own mismatch} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 740 0 0 {name=MP9 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 710 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 780 740 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 820 770 0 1 {name=l47 lab=IB_TAP9}
C {lab_pin.sym} 820 740 0 1 {name=l48 lab=VCC}
T {IB_TAP9: 62.5 uA, own instance for its own mismatch} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 740 0 0 {name=MP10 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 710 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 1480 740 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 1520 770 0 1 {name=l51 lab=IB_TAP10}
C {lab_pin.sym} 1520 740 0 1 {name=l52 lab=VCC}
T {IB_TAP10: 62.5 uA, own instance for its own mismatch} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 740 0 0 {name=MP11 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 710 0 1 {name=l53 lab=VCC}
C {lab_pin.sym} 2180 740 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 2220 770 0 1 {name=l55 lab=IB_TAP11}
C {lab_pin.sym} 2220 740 0 1 {name=l56 lab=VCC}
T {IB_TAP11: 62.5 uA, own instance for its own mismatch} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 740 0 0 {name=MP12 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 710 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 2880 740 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 2920 770 0 1 {name=l59 lab=IB_TAP12}
C {lab_pin.sym} 2920 740 0 1 {name=l60 lab=VCC}
T {IB_TAP12: 62.5 uA, own instance for its own mismatch} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1060 0 0 {name=MP13 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l61 lab=VCC}
C {lab_pin.sym} 80 1060 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 120 1090 0 1 {name=l63 lab=IB_TAP13}
C {lab_pin.sym} 120 1060 0 1 {name=l64 lab=VCC}
T {IB_TAP13: 62.5 uA, own instance for its own mismatch} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1060 0 0 {name=MP14 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l65 lab=VCC}
C {lab_pin.sym} 780 1060 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 820 1090 0 1 {name=l67 lab=IB_TAP14}
C {lab_pin.sym} 820 1060 0 1 {name=l68 lab=VCC}
T {IB_TAP14: 62.5 uA, own instance for its own mismatch} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1060 0 0 {name=MP15 l=1u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l69 lab=VCC}
C {lab_pin.sym} 1480 1060 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 1520 1090 0 1 {name=l71 lab=IB_TAP15}
C {lab_pin.sym} 1520 1060 0 1 {name=l72 lab=VCC}
T {IB_TAP15: 62.5 uA, own instance for its own mismatch} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1060 0 0 {name=MPIN l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 1 {name=l73 lab=VCC}
C {lab_pin.sym} 2180 1060 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 2220 1090 0 1 {name=l75 lab=IB_IN}
C {lab_pin.sym} 2220 1060 0 1 {name=l76 lab=VCC}
T {IB_IN: 50 uA, half the 8-tap follower current; it costs 0.15 dB of line gain against 2.4 mW} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1060 0 0 {name=MPOUT l=1u w=22u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1030 0 1 {name=l77 lab=VCC}
C {lab_pin.sym} 2880 1060 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 2920 1090 0 1 {name=l79 lab=IB_OUT}
C {lab_pin.sym} 2920 1060 0 1 {name=l80 lab=VCC}
T {IB_OUT: 110 uA, about 0.6 dB more line gain at slow and 105 C than 100 uA; 120 uA gave 0.6 dB more again but left the output follower 16 mV under its Vce limit} 2860 1110 0 0 0.2 0.2 {}
C {capa.sym} 100 1700 0 0 {name=CwPG m=1 value=60f}
C {lab_pin.sym} 100 1670 0 1 {name=l81 lab=PG}
C {lab_pin.sym} 100 1730 0 1 {name=l82 lab=VSS}
T {wire estimate, gate line along eighteen mirrors} 60 1750 0 0 0.2 0.2 {}
C {capa.sym} 800 1700 0 0 {name=CwIREF m=1 value=20f}
C {lab_pin.sym} 800 1670 0 1 {name=l83 lab=IREF}
C {lab_pin.sym} 800 1730 0 1 {name=l84 lab=VSS}
T {wire estimate, from the bias tree} 760 1750 0 0 0.2 0.2 {}
C {capa.sym} 1500 1700 0 0 {name=CwTAP0 m=1 value=30f}
C {lab_pin.sym} 1500 1670 0 1 {name=l85 lab=IB_TAP0}
C {lab_pin.sym} 1500 1730 0 1 {name=l86 lab=VSS}
T {wire estimate, to its tap} 1460 1750 0 0 0.2 0.2 {}
C {capa.sym} 2200 1700 0 0 {name=CwTAP1 m=1 value=30f}
C {lab_pin.sym} 2200 1670 0 1 {name=l87 lab=IB_TAP1}
C {lab_pin.sym} 2200 1730 0 1 {name=l88 lab=VSS}
T {wire estimate, to its tap} 2160 1750 0 0 0.2 0.2 {}
C {capa.sym} 2900 1700 0 0 {name=CwTAP2 m=1 value=30f}
C {lab_pin.sym} 2900 1670 0 1 {name=l89 lab=IB_TAP2}
C {lab_pin.sym} 2900 1730 0 1 {name=l90 lab=VSS}
T {wire estimate, to its tap} 2860 1750 0 0 0.2 0.2 {}
C {capa.sym} 3600 1700 0 0 {name=CwTAP3 m=1 value=30f}
C {lab_pin.sym} 3600 1670 0 1 {name=l91 lab=IB_TAP3}
C {lab_pin.sym} 3600 1730 0 1 {name=l92 lab=VSS}
T {wire estimate, to its tap} 3560 1750 0 0 0.2 0.2 {}
C {capa.sym} 1500 2020 0 0 {name=CwTAP4 m=1 value=30f}
C {lab_pin.sym} 1500 1990 0 1 {name=l93 lab=IB_TAP4}
C {lab_pin.sym} 1500 2050 0 1 {name=l94 lab=VSS}
T {wire estimate, to its tap} 1460 2070 0 0 0.2 0.2 {}
C {capa.sym} 2200 2020 0 0 {name=CwTAP5 m=1 value=30f}
C {lab_pin.sym} 2200 1990 0 1 {name=l95 lab=IB_TAP5}
C {lab_pin.sym} 2200 2050 0 1 {name=l96 lab=VSS}
T {wire estimate, to its tap} 2160 2070 0 0 0.2 0.2 {}
C {capa.sym} 2900 2020 0 0 {name=CwTAP6 m=1 value=30f}
C {lab_pin.sym} 2900 1990 0 1 {name=l97 lab=IB_TAP6}
C {lab_pin.sym} 2900 2050 0 1 {name=l98 lab=VSS}
T {wire estimate, to its tap} 2860 2070 0 0 0.2 0.2 {}
C {capa.sym} 3600 2020 0 0 {name=CwTAP7 m=1 value=30f}
C {lab_pin.sym} 3600 1990 0 1 {name=l99 lab=IB_TAP7}
C {lab_pin.sym} 3600 2050 0 1 {name=l100 lab=VSS}
T {wire estimate, to its tap} 3560 2070 0 0 0.2 0.2 {}
C {capa.sym} 1500 2340 0 0 {name=CwTAP8 m=1 value=30f}
C {lab_pin.sym} 1500 2310 0 1 {name=l101 lab=IB_TAP8}
C {lab_pin.sym} 1500 2370 0 1 {name=l102 lab=VSS}
T {wire estimate, to its tap} 1460 2390 0 0 0.2 0.2 {}
C {capa.sym} 2200 2340 0 0 {name=CwTAP9 m=1 value=30f}
C {lab_pin.sym} 2200 2310 0 1 {name=l103 lab=IB_TAP9}
C {lab_pin.sym} 2200 2370 0 1 {name=l104 lab=VSS}
T {wire estimate, to its tap} 2160 2390 0 0 0.2 0.2 {}
C {capa.sym} 2900 2340 0 0 {name=CwTAP10 m=1 value=30f}
C {lab_pin.sym} 2900 2310 0 1 {name=l105 lab=IB_TAP10}
C {lab_pin.sym} 2900 2370 0 1 {name=l106 lab=VSS}
T {wire estimate, to its tap} 2860 2390 0 0 0.2 0.2 {}
C {capa.sym} 3600 2340 0 0 {name=CwTAP11 m=1 value=30f}
C {lab_pin.sym} 3600 2310 0 1 {name=l107 lab=IB_TAP11}
C {lab_pin.sym} 3600 2370 0 1 {name=l108 lab=VSS}
T {wire estimate, to its tap} 3560 2390 0 0 0.2 0.2 {}
C {capa.sym} 1500 2660 0 0 {name=CwTAP12 m=1 value=30f}
C {lab_pin.sym} 1500 2630 0 1 {name=l109 lab=IB_TAP12}
C {lab_pin.sym} 1500 2690 0 1 {name=l110 lab=VSS}
T {wire estimate, to its tap} 1460 2710 0 0 0.2 0.2 {}
C {capa.sym} 2200 2660 0 0 {name=CwTAP13 m=1 value=30f}
C {lab_pin.sym} 2200 2630 0 1 {name=l111 lab=IB_TAP13}
C {lab_pin.sym} 2200 2690 0 1 {name=l112 lab=VSS}
T {wire estimate, to its tap} 2160 2710 0 0 0.2 0.2 {}
C {capa.sym} 2900 2660 0 0 {name=CwTAP14 m=1 value=30f}
C {lab_pin.sym} 2900 2630 0 1 {name=l113 lab=IB_TAP14}
C {lab_pin.sym} 2900 2690 0 1 {name=l114 lab=VSS}
T {wire estimate, to its tap} 2860 2710 0 0 0.2 0.2 {}
C {capa.sym} 3600 2660 0 0 {name=CwTAP15 m=1 value=30f}
C {lab_pin.sym} 3600 2630 0 1 {name=l115 lab=IB_TAP15}
C {lab_pin.sym} 3600 2690 0 1 {name=l116 lab=VSS}
T {wire estimate, to its tap} 3560 2710 0 0 0.2 0.2 {}
C {capa.sym} 100 2020 0 0 {name=CwIN m=1 value=20f}
C {lab_pin.sym} 100 1990 0 1 {name=l117 lab=IB_IN}
C {lab_pin.sym} 100 2050 0 1 {name=l118 lab=VSS}
T {wire estimate} 60 2070 0 0 0.2 0.2 {}
C {capa.sym} 800 2020 0 0 {name=CwOUT m=1 value=20f}
C {lab_pin.sym} 800 1990 0 1 {name=l119 lab=IB_OUT}
C {lab_pin.sym} 800 2050 0 1 {name=l120 lab=VSS}
T {wire estimate} 760 2070 0 0 0.2 0.2 {}
