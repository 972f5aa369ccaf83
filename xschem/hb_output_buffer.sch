v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HB output buffer} -400 -400 0 0 0.3 0.3 {}
T {The sg13_hv MOS subcircuits compute junction areas and perimeters themselves when as=0 (pre_layout=1).} -400 -360 0 0 0.3 0.3 {}
T {Cw capacitors are estimated wire loads, not devices. Those on the coupling nodes include the metal5 bottom plate of the cap_cmim there, about 0.8 % of its value.} -400 -320 0 0 0.3 0.3 {}
T {Both pairs are AC-coupled and biased from VBO, and the follower is AC-coupled and biased from its own divider, so that each stage sets its own Vcb.} -400 -280 0 0 0.3 0.3 {}
T {The pairs share their tails and carry no degeneration, because the gain at 20 GHz at slow and 105 C sets their size.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VBO}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RTP[1:0] w=5e-6 l=1.578e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=INP}
T {near-end termination 48 ohm, 6.24 mA of tap DC: 2 segments of w=5u, as in the 8-tap line} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RTN[1:0] w=5e-6 l=1.578e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 800 130 0 1 {name=l4 lab=INN}
T {near-end termination 48 ohm, 6.24 mA of tap DC: 2 segments of w=5u, as in the 8-tap line} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CCP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l5 lab=BP}
C {lab_pin.sym} 1500 130 0 1 {name=l6 lab=INP}
T {1.35 pF: 0.95 of the line signal reaches the bases at 20 GHz; bottom plate on the 24 ohm side} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CCN model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l7 lab=BN}
C {lab_pin.sym} 2200 130 0 1 {name=l8 lab=INN}
T {1.35 pF: 0.95 of the line signal reaches the bases at 20 GHz; bottom plate on the 24 ohm side} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 100 0 0 {name=RBP w=1e-6 l=15.221e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 1 {name=l9 lab=VBO}
C {lab_pin.sym} 2900 130 0 1 {name=l10 lab=BP}
T {4 kohm from VBO: 160x the line end} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 100 0 0 {name=RBN w=1e-6 l=15.221e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 70 0 1 {name=l11 lab=VBO}
C {lab_pin.sym} 3600 130 0 1 {name=l12 lab=BN}
T {4 kohm from VBO: 160x the line end} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 420 0 0 {name=Q1[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 390 0 1 {name=l13 lab=CP}
C {lab_pin.sym} 80 420 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 120 450 0 1 {name=l15 lab=E1}
C {lab_pin.sym} 120 420 0 1 {name=l16 lab=VSS}
T {6 x Nx=1 at 0.72 mA each: fT 280 GHz, 80 % of its peak, RE 4.8 ohm; the sixth unit gave 7 % more gain at slow and 105 C} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 420 0 0 {name=Q2[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 390 0 1 {name=l17 lab=CN}
C {lab_pin.sym} 780 420 0 0 {name=l18 lab=BN}
C {lab_pin.sym} 820 450 0 1 {name=l19 lab=E1}
C {lab_pin.sym} 820 420 0 1 {name=l20 lab=VSS}
T {6 x Nx=1, matches Q1} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=RCP w=5e-6 l=1.306e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 390 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 1500 450 0 1 {name=l22 lab=CP}
T {82 ohm at 4.35 mA: the largest drop that leaves Vcb 0.36 V at slow} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 420 0 0 {name=RCN w=5e-6 l=1.306e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 390 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 2200 450 0 1 {name=l24 lab=CN}
T {82 ohm: Q2 at the Vce of Q1} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 420 0 0 {name=MT1[47:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 390 0 1 {name=l25 lab=E1}
C {lab_pin.sym} 2880 420 0 0 {name=l26 lab=GN}
C {lab_pin.sym} 2920 450 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2920 420 0 1 {name=l28 lab=VSS}
T {48 units of two 5u fingers, 8.7 mA common tail; 0.27 V at slow} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 420 0 0 {name=CC2P model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 390 0 1 {name=l29 lab=B2P}
C {lab_pin.sym} 3600 450 0 1 {name=l30 lab=CP}
T {1.0 pF into the second pair; bottom plate on CP} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CC2N model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 710 0 1 {name=l31 lab=B2N}
C {lab_pin.sym} 100 770 0 1 {name=l32 lab=CN}
T {1.0 pF into the second pair; bottom plate on CN} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 740 0 0 {name=RB2P w=1e-6 l=15.221e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 710 0 1 {name=l33 lab=VBO}
C {lab_pin.sym} 800 770 0 1 {name=l34 lab=B2P}
T {4 kohm from VBO: 50x the first-pair load} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 740 0 0 {name=RB2N w=1e-6 l=15.221e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 710 0 1 {name=l35 lab=VBO}
C {lab_pin.sym} 1500 770 0 1 {name=l36 lab=B2N}
T {4 kohm from VBO: 50x the first-pair load} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 740 0 0 {name=Q4[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 710 0 1 {name=l37 lab=C2P}
C {lab_pin.sym} 2180 740 0 0 {name=l38 lab=B2P}
C {lab_pin.sym} 2220 770 0 1 {name=l39 lab=E2}
C {lab_pin.sym} 2220 740 0 1 {name=l40 lab=VSS}
T {4 x Nx=1 at 1.08 mA each, near the peak-fT density; few units keep the load on CP small} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2900 740 0 0 {name=Q5[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 710 0 1 {name=l41 lab=C2N}
C {lab_pin.sym} 2880 740 0 0 {name=l42 lab=B2N}
C {lab_pin.sym} 2920 770 0 1 {name=l43 lab=E2}
C {lab_pin.sym} 2920 740 0 1 {name=l44 lab=VSS}
T {4 x Nx=1, matches Q4} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 740 0 0 {name=RC2P w=5e-6 l=1.364e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 710 0 1 {name=l45 lab=VCC}
C {lab_pin.sym} 3600 770 0 1 {name=l46 lab=C2P}
T {85 ohm at 4.3 mA: Vcb 0.36 V at slow} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1060 0 0 {name=RC2N w=5e-6 l=1.364e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1030 0 1 {name=l47 lab=VCC}
C {lab_pin.sym} 100 1090 0 1 {name=l48 lab=C2N}
T {85 ohm: Q5 at the Vce of Q4} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1060 0 0 {name=MT2[47:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l49 lab=E2}
C {lab_pin.sym} 780 1060 0 0 {name=l50 lab=GN}
C {lab_pin.sym} 820 1090 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 820 1060 0 1 {name=l52 lab=VSS}
T {48 units of two 5u fingers, 8.7 mA common tail; 0.25 V at slow} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1060 0 0 {name=CC3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1030 0 1 {name=l53 lab=B3}
C {lab_pin.sym} 1500 1090 0 1 {name=l54 lab=C2P}
T {1.0 pF into the follower; bottom plate on C2P} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1060 0 0 {name=RU3 w=1e-6 l=9.601e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1030 0 1 {name=l55 lab=VCC}
C {lab_pin.sym} 2200 1090 0 1 {name=l56 lab=B3}
T {2.55 kohm: with RD3, B3 at 0.83 VCC, so that a code step that cuts the follower off (5.4 mA into 50 ohm) stays under 1.6 V of Vce at 2.1 V; follower Vcb 0.36 V at 2.1 V} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1060 0 0 {name=RD3 w=1e-6 l=47.97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1030 0 1 {name=l57 lab=B3}
C {lab_pin.sym} 2900 1090 0 1 {name=l58 lab=VSS}
T {12.45 kohm: 0.13 mA divider, 2.1 kohm across C2P} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1060 0 0 {name=RB3 w=12e-6 l=0.647e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1030 0 1 {name=l59 lab=B3}
C {lab_pin.sym} 3600 1090 0 1 {name=l60 lab=BQ3}
T {20 ohm base stopper: the follower input stays resistive to 60 GHz} 3560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1380 0 0 {name=Q3[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1350 0 1 {name=l61 lab=VCC}
C {lab_pin.sym} 80 1380 0 0 {name=l62 lab=BQ3}
C {lab_pin.sym} 120 1410 0 1 {name=l63 lab=FOUT}
C {lab_pin.sym} 120 1380 0 1 {name=l64 lab=VSS}
T {4 x Nx=1 at 1.35 mA each: 5.4 mA follower} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1380 0 0 {name=MEF[27:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1350 0 1 {name=l65 lab=FOUT}
C {lab_pin.sym} 780 1380 0 0 {name=l66 lab=GN}
C {lab_pin.sym} 820 1410 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 1380 0 1 {name=l68 lab=VSS}
T {28 units of two 5u fingers, 5.4 mA follower sink} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1380 0 0 {name=RS w=11e-6 l=0.527e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1350 0 1 {name=l69 lab=FOUT}
C {lab_pin.sym} 1500 1410 0 1 {name=l70 lab=RFOUT}
T {19 ohm: S22 -14 dB at typical, and 0.73 of FOUT on RFOUT into 50 ohm where a full back-match would give 0.56} 1460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1380 0 0 {name=MN0 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1350 0 1 {name=l71 lab=IBIAS}
C {lab_pin.sym} 2180 1380 0 0 {name=l72 lab=IBIAS}
C {lab_pin.sym} 2220 1410 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2220 1380 0 1 {name=l74 lab=VSS}
T {mirror input, 100 uA in one 5u finger: 20 uA/um keeps the sink drains small} 2160 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1380 0 0 {name=RG w=1e-6 l=19.097e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1350 0 1 {name=l75 lab=IBIAS}
C {lab_pin.sym} 2900 1410 0 1 {name=l76 lab=GN}
T {5 kohm gate filter: keeps the tails off the mirror input} 2860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1380 0 0 {name=CG[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1350 0 1 {name=l77 lab=GN}
C {lab_pin.sym} 3600 1410 0 1 {name=l78 lab=VSS}
T {2 x 1.0 pF, 16 MHz corner with RG} 3560 1430 0 0 0.2 0.2 {}
C {capa.sym} 100 1700 0 0 {name=CwINP m=1 value=20f}
C {lab_pin.sym} 100 1670 0 1 {name=l79 lab=INP}
C {lab_pin.sym} 100 1730 0 1 {name=l80 lab=VSS}
T {wire estimate, to the line end, with the bottom plate of CCP} 60 1750 0 0 0.2 0.2 {}
C {capa.sym} 800 1700 0 0 {name=CwINN m=1 value=20f}
C {lab_pin.sym} 800 1670 0 1 {name=l81 lab=INN}
C {lab_pin.sym} 800 1730 0 1 {name=l82 lab=VSS}
T {wire estimate, to the line end, with the bottom plate of CCN} 760 1750 0 0 0.2 0.2 {}
C {capa.sym} 1500 1700 0 0 {name=CwCP m=1 value=16f}
C {lab_pin.sym} 1500 1670 0 1 {name=l83 lab=CP}
C {lab_pin.sym} 1500 1730 0 1 {name=l84 lab=VSS}
T {wire estimate, with the bottom plate of CC2P} 1460 1750 0 0 0.2 0.2 {}
C {capa.sym} 2200 1700 0 0 {name=CwCN m=1 value=16f}
C {lab_pin.sym} 2200 1670 0 1 {name=l85 lab=CN}
C {lab_pin.sym} 2200 1730 0 1 {name=l86 lab=VSS}
T {wire estimate, with the bottom plate of CC2N} 2160 1750 0 0 0.2 0.2 {}
C {capa.sym} 2900 1700 0 0 {name=CwE1 m=1 value=10f}
C {lab_pin.sym} 2900 1670 0 1 {name=l87 lab=E1}
C {lab_pin.sym} 2900 1730 0 1 {name=l88 lab=VSS}
T {wire estimate, tail to the sinks} 2860 1750 0 0 0.2 0.2 {}
C {capa.sym} 3600 1700 0 0 {name=CwC2P m=1 value=16f}
C {lab_pin.sym} 3600 1670 0 1 {name=l89 lab=C2P}
C {lab_pin.sym} 3600 1730 0 1 {name=l90 lab=VSS}
T {wire estimate, with the bottom plate of CC3} 3560 1750 0 0 0.2 0.2 {}
C {capa.sym} 100 2020 0 0 {name=CwC2N m=1 value=8f}
C {lab_pin.sym} 100 1990 0 1 {name=l91 lab=C2N}
C {lab_pin.sym} 100 2050 0 1 {name=l92 lab=VSS}
T {wire estimate, load to the collectors} 60 2070 0 0 0.2 0.2 {}
C {capa.sym} 800 2020 0 0 {name=CwE2 m=1 value=10f}
C {lab_pin.sym} 800 1990 0 1 {name=l93 lab=E2}
C {lab_pin.sym} 800 2050 0 1 {name=l94 lab=VSS}
T {wire estimate, tail to the sinks} 760 2070 0 0 0.2 0.2 {}
C {capa.sym} 1500 2020 0 0 {name=CwB3 m=1 value=5f}
C {lab_pin.sym} 1500 1990 0 1 {name=l95 lab=B3}
C {lab_pin.sym} 1500 2050 0 1 {name=l96 lab=VSS}
T {wire estimate, divider to the stopper} 1460 2070 0 0 0.2 0.2 {}
C {capa.sym} 2200 2020 0 0 {name=CwFOUT m=1 value=15f}
C {lab_pin.sym} 2200 1990 0 1 {name=l97 lab=FOUT}
C {lab_pin.sym} 2200 2050 0 1 {name=l98 lab=VSS}
T {wire estimate, follower to the sink and RS} 2160 2070 0 0 0.2 0.2 {}
C {capa.sym} 2900 2020 0 0 {name=CwRFOUT m=1 value=10f}
C {lab_pin.sym} 2900 1990 0 1 {name=l99 lab=RFOUT}
C {lab_pin.sym} 2900 2050 0 1 {name=l100 lab=VSS}
T {wire estimate, to the pin} 2860 2070 0 0 0.2 0.2 {}
