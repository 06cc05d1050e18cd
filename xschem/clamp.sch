v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {clamp.sch: rail shunt clamp, HV NMOS diode stack} -120 -420 0 0 0.4 0.4 {}
T {Three diodes, so each carries 1.0 V at a 3.0 V rail
and 0.6 V at 1.8 V. Four would pass only nA at 3.0 V.} -120 -370 0 0 0.25 0.25 {}
T {W 5u, ng 2: about 9.5 uA at 3.0 V, ss, 0 C,
to sink 1.5 x the multiplier's current at 600 mV.} 260 -230 0 0 0.25 0.25 {}
T {L 0.7u: the steepest 3.0 V to 1.8 V current ratio
of the L swept (0.45 to 2 um), for the least leakage.} 260 -180 0 0 0.25 0.25 {}
T {Bulks on vss (no isolated p-well). The top gate
sees 3.0 V to bulk, inside the 3.3 V HV rating.} 260 -10 0 0 0.25 0.25 {}
T {Estimated wire loads of the stack nodes} 420 130 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=vstore}
C {devices/iopin.sym} -100 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M1 l=0.7u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p3 lab=vstore}
C {lab_pin.sym} 180 -200 0 0 {name=p4 lab=vstore}
C {lab_pin.sym} 220 -170 0 1 {name=p5 lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.7u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p7 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=p8 lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=p9 lab=n2}
C {lab_pin.sym} 220 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M3 l=0.7u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p11 lab=n2}
C {lab_pin.sym} 180 200 0 0 {name=p12 lab=n2}
C {lab_pin.sym} 220 230 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=p14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=p15 lab=n1}
C {lab_pin.sym} 480 230 0 1 {name=p16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=p17 lab=n2}
C {lab_pin.sym} 600 230 0 1 {name=p18 lab=vss}
