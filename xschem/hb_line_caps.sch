v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Odd line node capacitors of the hb line} -400 -400 0 0 0.3 0.3 {}
T {Each odd node of the three lines carries 115 fF with its wiring. Cw capacitors are estimated wire loads, not devices.} -400 -360 0 0 0.3 0.3 {}
T {The base-line capacitor hangs behind a 5 ohm rppd that damps a mode near the 55 GHz cut-off, which the taps sustain through the three lines. Without it the hb line rings up after a kick at about 52 GHz.} -400 -320 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=B}
C {iopin.sym} -300 40 0 0 {name=p2 lab=P}
C {iopin.sym} -300 80 0 0 {name=p3 lab=N}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RD w=40e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 1 {name=l13 lab=B}
C {lab_pin.sym} -200 130 0 1 {name=l14 lab=BC}
T {40 um wide: 5 ohm; 10 ohm damped the ring-down 11 dB less} -240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CB model=cap_cmim w=8.24e-6 l=8.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=BC}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=VSS}
T {104 fF: with RD and the 5 fF wire estimate, 115 fF at B} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CP model=cap_cmim w=8.51e-6 l=8.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l3 lab=P}
C {lab_pin.sym} 800 130 0 1 {name=l4 lab=VSS}
T {110 fF: with the 5 fF wire estimate, 115 fF at P} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CN model=cap_cmim w=8.51e-6 l=8.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l5 lab=N}
C {lab_pin.sym} 1500 130 0 1 {name=l6 lab=VSS}
T {110 fF: with the 5 fF wire estimate, 115 fF at N} 1460 150 0 0 0.2 0.2 {}
C {capa.sym} 100 420 0 0 {name=CwB m=1 value=5f}
C {lab_pin.sym} 100 390 0 1 {name=l7 lab=B}
C {lab_pin.sym} 100 450 0 1 {name=l8 lab=VSS}
T {wire estimate, B from the capacitor to the line, as the line's drawn P and N} 60 470 0 0 0.2 0.2 {}
C {capa.sym} 800 420 0 0 {name=CwP m=1 value=5f}
C {lab_pin.sym} 800 390 0 1 {name=l9 lab=P}
C {lab_pin.sym} 800 450 0 1 {name=l10 lab=VSS}
T {wire estimate, P from the capacitor to the line, as the line's drawn P and N} 760 470 0 0 0.2 0.2 {}
C {capa.sym} 1500 420 0 0 {name=CwN m=1 value=5f}
C {lab_pin.sym} 1500 390 0 1 {name=l11 lab=N}
C {lab_pin.sym} 1500 450 0 1 {name=l12 lab=VSS}
T {wire estimate, N from the capacitor to the line, as the line's drawn P and N} 1460 470 0 0 0.2 0.2 {}
