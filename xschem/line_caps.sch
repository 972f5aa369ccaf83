v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Odd line node capacitors} -400 -400 0 0 0.3 0.3 {}
T {Each odd node of the three lines carries 450 fF with its wiring. The base-line capacitor hangs behind a 2 ohm rppd that damps the base line's mode near its 14.3 GHz cut-off, where the taps' Miller conductance cancels the inductor loss.} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=B}
C {iopin.sym} -300 40 0 0 {name=p2 lab=P}
C {iopin.sym} -300 80 0 0 {name=p3 lab=N}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RD w=50e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=B}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=BC}
T {2 x 50 um wide: 2 ohm, with 17 fF of its own} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CB model=cap_cmim w=16.2e-6 l=16.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l3 lab=BC}
C {lab_pin.sym} 800 130 0 1 {name=l4 lab=VSS}
T {trimmed with RD's capacitance and the drawn wiring for 450 fF at B} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CP model=cap_cmim w=17.18e-6 l=17.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l5 lab=P}
C {lab_pin.sym} 1500 130 0 1 {name=l6 lab=VSS}
T {trimmed with the drawn wiring for 450 fF at P} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CN model=cap_cmim w=17.18e-6 l=17.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 1 {name=l7 lab=N}
C {lab_pin.sym} 2200 130 0 1 {name=l8 lab=VSS}
T {trimmed with the drawn wiring for 450 fF at N} 2160 150 0 0 0.2 0.2 {}
