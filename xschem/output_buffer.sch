v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -400 -400 0 0 0.3 0.3 {}
T {Cw capacitors are estimated wire loads, not devices.} -400 -360 0 0 0.3 0.3 {}
T {The sg13_hv MOS subcircuits compute junction areas and perimeters themselves when as=0 (pre_layout=1).} -400 -320 0 0 0.3 0.3 {}
T {Two AC-coupled pairs with split tails carry the gain after the taps. The second pair takes the first one's differential output, so the common mode of the collector lines does not reach RFOUT.} -400 -280 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=INN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=RFOUT}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VBO}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RTP w=10e-6 l=1.578e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=INP}
T {near-end termination 48 ohm, 6.2 mA: w=10u, 0.62 mA/um} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RTN w=10e-6 l=1.578e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 800 130 0 1 {name=l4 lab=INN}
T {near-end termination 48 ohm, 6.2 mA: w=10u, 0.62 mA/um} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CCP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 1500 130 0 1 {name=l6 lab=BP}
T {2 pF: 50 ohm at 1.5 GHz against the 2 kohm bias} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CCN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 2200 130 0 1 {name=l8 lab=BN}
T {2 pF: 50 ohm at 1.5 GHz against the 2 kohm bias} 2160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 100 0 0 {name=RBP w=1e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 1 {name=l9 lab=VBO}
C {lab_pin.sym} 2900 130 0 1 {name=l10 lab=BP}
T {2 kohm: 80x the line end, 9 mV base-current drop} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 100 0 0 {name=RBN w=1e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 70 0 1 {name=l11 lab=VBO}
C {lab_pin.sym} 3600 130 0 1 {name=l12 lab=BN}
T {2 kohm: 80x the line end, 9 mV base-current drop} 3560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 420 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 390 0 1 {name=l13 lab=CP}
C {lab_pin.sym} 80 420 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 120 450 0 1 {name=l15 lab=EP}
C {lab_pin.sym} 120 420 0 1 {name=l16 lab=VSS}
T {Nx=8: RE 3.6 ohm at 3 mA} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 420 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 390 0 1 {name=l17 lab=CN}
C {lab_pin.sym} 780 420 0 0 {name=l18 lab=BN}
C {lab_pin.sym} 820 450 0 1 {name=l19 lab=EN}
C {lab_pin.sym} 820 420 0 1 {name=l20 lab=VSS}
T {Nx=8: RE 3.6 ohm at 3 mA} 760 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 420 0 0 {name=RDEG w=100e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 390 0 1 {name=l21 lab=EP}
C {lab_pin.sym} 1500 450 0 1 {name=l22 lab=EN}
T {2 ohm between split tails: no DC drop, keeps most of the first pair gain} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 420 0 0 {name=RCP w=5e-6 l=1.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 390 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 2200 450 0 1 {name=l24 lab=CP}
T {79 ohm, 3 mA: first-pair gain about 5 differential, Vcb 0.33 V at fast and 2.1 V} 2160 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 420 0 0 {name=RCN w=5e-6 l=1.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 390 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 2900 450 0 1 {name=l26 lab=CN}
T {79 ohm: Q2 load, matches RCP} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 420 0 0 {name=MTP l=0.45u w=20u ng=4 m=33 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l27 lab=EP}
C {lab_pin.sym} 3580 420 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 3620 450 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3620 420 0 1 {name=l30 lab=VSS}
T {m=33: 3 mA, works down to 0.25 V at the slow corner} 3560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 740 0 0 {name=MTN l=0.45u w=20u ng=4 m=33 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l31 lab=EN}
C {lab_pin.sym} 80 740 0 0 {name=l32 lab=GN}
C {lab_pin.sym} 120 770 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 120 740 0 1 {name=l34 lab=VSS}
T {m=33: 3 mA, works down to 0.25 V at the slow corner} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 740 0 0 {name=CC2P model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 710 0 1 {name=l35 lab=CP}
C {lab_pin.sym} 800 770 0 1 {name=l36 lab=B2P}
T {2 pF: 40 MHz high-pass with the 2 kohm bias} 760 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 740 0 0 {name=CC2N model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 710 0 1 {name=l37 lab=CN}
C {lab_pin.sym} 1500 770 0 1 {name=l38 lab=B2N}
T {2 pF: 40 MHz high-pass with the 2 kohm bias} 1460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 740 0 0 {name=RB2P w=1e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 710 0 1 {name=l39 lab=VBO}
C {lab_pin.sym} 2200 770 0 1 {name=l40 lab=B2P}
T {2 kohm from VBO: 25x the 80 ohm first-pair load} 2160 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 740 0 0 {name=RB2N w=1e-6 l=7.47e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 710 0 1 {name=l41 lab=VBO}
C {lab_pin.sym} 2900 770 0 1 {name=l42 lab=B2N}
T {2 kohm from VBO: 25x the 80 ohm first-pair load} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 740 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3620 710 0 1 {name=l43 lab=C2P}
C {lab_pin.sym} 3580 740 0 0 {name=l44 lab=B2P}
C {lab_pin.sym} 3620 770 0 1 {name=l45 lab=E2P}
C {lab_pin.sym} 3620 740 0 1 {name=l46 lab=VSS}
T {Nx=4: half the Nx=8 input capacitance on the 80 ohm loads, 3 mA well under IKF} 3560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1060 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 120 1030 0 1 {name=l47 lab=C2N}
C {lab_pin.sym} 80 1060 0 0 {name=l48 lab=B2N}
C {lab_pin.sym} 120 1090 0 1 {name=l49 lab=E2N}
C {lab_pin.sym} 120 1060 0 1 {name=l50 lab=VSS}
T {Nx=4: matches Q4} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1060 0 0 {name=RDEG2 w=4e-6 l=0.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1030 0 1 {name=l51 lab=E2P}
C {lab_pin.sym} 800 1090 0 1 {name=l52 lab=E2N}
T {62 ohm between split tails: second pair gain 1.3, linear to the full output swing} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1060 0 0 {name=RC2P w=5e-6 l=2.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1030 0 1 {name=l53 lab=VCC}
C {lab_pin.sym} 1500 1090 0 1 {name=l54 lab=C2P}
T {135 ohm, 3 mA: 0.4 V drop, 2.5x the swing at a -12 dBm input, Vcb 0.17 V at fast} 1460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1060 0 0 {name=RC2N w=5e-6 l=2.34e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1030 0 1 {name=l55 lab=VCC}
C {lab_pin.sym} 2200 1090 0 1 {name=l56 lab=C2N}
T {135 ohm: Q5 at the Vce of Q4} 2160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1060 0 0 {name=MT2P l=0.45u w=20u ng=4 m=33 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1030 0 1 {name=l57 lab=E2P}
C {lab_pin.sym} 2880 1060 0 0 {name=l58 lab=GN}
C {lab_pin.sym} 2920 1090 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2920 1060 0 1 {name=l60 lab=VSS}
T {m=33: 3 mA, works down to 0.25 V at the slow corner} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1060 0 0 {name=MT2N l=0.45u w=20u ng=4 m=33 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1030 0 1 {name=l61 lab=E2N}
C {lab_pin.sym} 3580 1060 0 0 {name=l62 lab=GN}
C {lab_pin.sym} 3620 1090 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3620 1060 0 1 {name=l64 lab=VSS}
T {m=33: 3 mA, works down to 0.25 V at the slow corner} 3560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1380 0 0 {name=RB3 w=10e-6 l=0.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1350 0 1 {name=l65 lab=C2P}
C {lab_pin.sym} 100 1410 0 1 {name=l66 lab=B3}
T {22 ohm: damps the follower input} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1380 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 820 1350 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 780 1380 0 0 {name=l68 lab=B3}
C {lab_pin.sym} 820 1410 0 1 {name=l69 lab=FOUT}
C {lab_pin.sym} 820 1380 0 1 {name=l70 lab=VSS}
T {Nx=8: IKF 18 mA at 8 mA} 760 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1380 0 0 {name=RS w=10e-6 l=1.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1350 0 1 {name=l71 lab=FOUT}
C {lab_pin.sym} 1500 1410 0 1 {name=l72 lab=RFOUT}
T {42 ohm: with the follower, RFOUT looks like 50 ohm} 1460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1380 0 0 {name=MN0 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1350 0 1 {name=l73 lab=IBIAS}
C {lab_pin.sym} 2180 1380 0 0 {name=l74 lab=IBIAS}
C {lab_pin.sym} 2220 1410 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2220 1380 0 1 {name=l76 lab=VSS}
T {mirror input, 100 uA; w=20u for low Vdsat} 2160 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1380 0 0 {name=MEF l=0.45u w=20u ng=4 m=82 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1350 0 1 {name=l77 lab=FOUT}
C {lab_pin.sym} 2880 1380 0 0 {name=l78 lab=GN}
C {lab_pin.sym} 2920 1410 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2920 1380 0 1 {name=l80 lab=VSS}
T {m=82: 8 mA follower sink} 2860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1380 0 0 {name=RG w=1e-6 l=19.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1350 0 1 {name=l81 lab=IBIAS}
C {lab_pin.sym} 3600 1410 0 1 {name=l82 lab=GN}
T {5 kohm gate filter: keeps FOUT off the tail gates} 3560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1700 0 0 {name=CG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1670 0 1 {name=l83 lab=GN}
C {lab_pin.sym} 100 1730 0 1 {name=l84 lab=VSS}
T {2 pF, 16 MHz corner with RG} 60 1750 0 0 0.2 0.2 {}
C {capa.sym} 800 1700 0 0 {name=CwINP m=1 value=15f}
C {lab_pin.sym} 800 1670 0 1 {name=l85 lab=INP}
C {lab_pin.sym} 800 1730 0 1 {name=l86 lab=VSS}
T {wire estimate} 760 1750 0 0 0.2 0.2 {}
C {capa.sym} 1500 1700 0 0 {name=CwINN m=1 value=15f}
C {lab_pin.sym} 1500 1670 0 1 {name=l87 lab=INN}
C {lab_pin.sym} 1500 1730 0 1 {name=l88 lab=VSS}
T {wire estimate} 1460 1750 0 0 0.2 0.2 {}
C {capa.sym} 2200 1700 0 0 {name=CwBP m=1 value=5f}
C {lab_pin.sym} 2200 1670 0 1 {name=l89 lab=BP}
C {lab_pin.sym} 2200 1730 0 1 {name=l90 lab=VSS}
T {wire estimate} 2160 1750 0 0 0.2 0.2 {}
C {capa.sym} 2900 1700 0 0 {name=CwBN m=1 value=5f}
C {lab_pin.sym} 2900 1670 0 1 {name=l91 lab=BN}
C {lab_pin.sym} 2900 1730 0 1 {name=l92 lab=VSS}
T {wire estimate} 2860 1750 0 0 0.2 0.2 {}
C {capa.sym} 3600 1700 0 0 {name=CwCP m=1 value=10f}
C {lab_pin.sym} 3600 1670 0 1 {name=l93 lab=CP}
C {lab_pin.sym} 3600 1730 0 1 {name=l94 lab=VSS}
T {wire estimate} 3560 1750 0 0 0.2 0.2 {}
C {capa.sym} 100 2020 0 0 {name=CwCN m=1 value=10f}
C {lab_pin.sym} 100 1990 0 1 {name=l95 lab=CN}
C {lab_pin.sym} 100 2050 0 1 {name=l96 lab=VSS}
T {wire estimate} 60 2070 0 0 0.2 0.2 {}
C {capa.sym} 800 2020 0 0 {name=CwB2P m=1 value=5f}
C {lab_pin.sym} 800 1990 0 1 {name=l97 lab=B2P}
C {lab_pin.sym} 800 2050 0 1 {name=l98 lab=VSS}
T {wire estimate} 760 2070 0 0 0.2 0.2 {}
C {capa.sym} 1500 2020 0 0 {name=CwB2N m=1 value=5f}
C {lab_pin.sym} 1500 1990 0 1 {name=l99 lab=B2N}
C {lab_pin.sym} 1500 2050 0 1 {name=l100 lab=VSS}
T {wire estimate} 1460 2070 0 0 0.2 0.2 {}
C {capa.sym} 2200 2020 0 0 {name=CwC2P m=1 value=10f}
C {lab_pin.sym} 2200 1990 0 1 {name=l101 lab=C2P}
C {lab_pin.sym} 2200 2050 0 1 {name=l102 lab=VSS}
T {wire estimate} 2160 2070 0 0 0.2 0.2 {}
C {capa.sym} 2900 2020 0 0 {name=CwFOUT m=1 value=10f}
C {lab_pin.sym} 2900 1990 0 1 {name=l103 lab=FOUT}
C {lab_pin.sym} 2900 2050 0 1 {name=l104 lab=VSS}
T {wire estimate} 2860 2070 0 0 0.2 0.2 {}
C {capa.sym} 3600 2020 0 0 {name=CwRFOUT m=1 value=20f}
C {lab_pin.sym} 3600 1990 0 1 {name=l105 lab=RFOUT}
C {lab_pin.sym} 3600 2050 0 1 {name=l106 lab=VSS}
T {pad route estimate} 3560 2070 0 0 0.2 0.2 {}
