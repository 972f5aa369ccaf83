v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HB input buffer} -400 -400 0 0 0.3 0.3 {}
T {The sg13_hv MOS subcircuits compute junction areas and perimeters themselves when as=0 (pre_layout=1).} -400 -360 0 0 0.3 0.3 {}
T {Cw capacitors are estimated wire loads, not devices.} -400 -320 0 0 0.3 0.3 {}
T {RS brings the follower source impedance up to the line, so a wave returning from the base line is absorbed at the near end.} -400 -280 0 0 0.3 0.3 {}
T {CC sits on the emitter side of RS, so the metal5 bottom plates of CC load the follower output and not the matched node.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=RFIN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=LINE}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VBIN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IBIAS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RT w=10e-6 l=1.655e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=VBIN}
T {RT 50 ohm input match, w=10u keeps the contact share small} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RB w=11e-6 l=0.57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l3 lab=RFIN}
C {lab_pin.sym} 800 130 0 1 {name=l4 lab=BASE}
T {20 ohm base stopper: the base node stays resistive to 60 GHz on the 115 fF line} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=Q1[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 70 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} 1480 100 0 0 {name=l6 lab=BASE}
C {lab_pin.sym} 1520 130 0 1 {name=l7 lab=EMIT}
C {lab_pin.sym} 1520 100 0 1 {name=l8 lab=VSS}
T {6 x Nx=1 at 1.0 mA each, fT 310 GHz: gain 0.5 on the line, separate instances average the area mismatch} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CC[3:0] model=cap_cmim w=27.3e-6 l=27.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l9 lab=CPL}
C {lab_pin.sym} 2200 130 0 1 {name=l10 lab=EMIT}
T {4 x 1.12 pF = 4.5 pF coupling, 3.5 ohm at 10 GHz; top plates on CPL} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 100 0 0 {name=RS w=10e-6 l=1.035e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 1 {name=l11 lab=CPL}
C {lab_pin.sym} 2900 130 0 1 {name=l12 lab=LINE}
T {34 ohm: with the follower and CC, the line sees 50 ohm back; w=10u for the line current} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 100 0 0 {name=CD[7:0] model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 70 0 1 {name=l13 lab=VBIN}
C {lab_pin.sym} 3600 130 0 1 {name=l14 lab=VSS}
T {8 x 1.27 pF = 10.2 pF: RF return of RT, 1.6 ohm at 10 GHz} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=MN0 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 80 420 0 0 {name=l16 lab=IBIAS}
C {lab_pin.sym} 120 450 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 120 420 0 1 {name=l18 lab=VSS}
T {mirror input, 100 uA from the bias tree in one 5u finger: 20 uA/um keeps the sink drain small} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=MN1[31:0] l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l19 lab=EMIT}
C {lab_pin.sym} 780 420 0 0 {name=l20 lab=GN}
C {lab_pin.sym} 820 450 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l22 lab=VSS}
T {32 units of two MN0 fingers: 6.1 mA sink, 0.12 pF of drain on EMIT, 0.53 V at slow} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=RG w=1e-6 l=19.097e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 390 0 1 {name=l23 lab=IBIAS}
C {lab_pin.sym} 1500 450 0 1 {name=l24 lab=GN}
T {5 kohm gate filter: keeps EMIT off the mirror input} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 420 0 0 {name=CG[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 390 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 2200 450 0 1 {name=l26 lab=VSS}
T {2 x 1.0 pF = 2 pF, 16 MHz corner with RG} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 420 0 0 {name=CDC[7:0] model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 390 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 2900 450 0 1 {name=l28 lab=VSS}
T {8 x 1.27 pF = 10.2 pF: RF return of the Q1 collectors} 2860 470 0 0 0.2 0.2 {}
C {capa.sym} 3600 420 0 0 {name=CwRFIN m=1 value=10f}
C {lab_pin.sym} 3600 390 0 1 {name=l29 lab=RFIN}
C {lab_pin.sym} 3600 450 0 1 {name=l30 lab=VSS}
T {wire estimate, from the pin to RT and RB} 3560 470 0 0 0.2 0.2 {}
C {capa.sym} 100 740 0 0 {name=CwBASE m=1 value=5f}
C {lab_pin.sym} 100 710 0 1 {name=l31 lab=BASE}
C {lab_pin.sym} 100 770 0 1 {name=l32 lab=VSS}
T {wire estimate, stopper to the bases} 60 790 0 0 0.2 0.2 {}
C {capa.sym} 800 740 0 0 {name=CwEMIT m=1 value=45f}
C {lab_pin.sym} 800 710 0 1 {name=l33 lab=EMIT}
C {lab_pin.sym} 800 770 0 1 {name=l34 lab=VSS}
T {wire estimate, emitters to the sink, with the 36 fF bottom plates of CC} 760 790 0 0 0.2 0.2 {}
C {capa.sym} 1500 740 0 0 {name=CwLINE m=1 value=10f}
C {lab_pin.sym} 1500 710 0 1 {name=l35 lab=LINE}
C {lab_pin.sym} 1500 770 0 1 {name=l36 lab=VSS}
T {wire estimate, to the first half inductor} 1460 790 0 0 0.2 0.2 {}
