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
T {W 1.6u, ng 1: 4.0 uA at 3.0 V, ss, 0 C, 1.66 x the chain's
2.41 uA at 600 mV with every gate held at the largest pre-bias
allowed there (0.291 V), and more at tt and ff.} 260 -250 0 0 0.25 0.25 {}
T {L 0.7u, one finger of 1.6u: the highest ratio of the current at
3.0 V, ss, 0 C to that at 2.0 V, ff, 70 C among L 0.45 to 4u,
fingers 0.3 to 10u and mixed stacks (10.5), for the least leakage.
It still draws 0.37 uA at 2.0 V, ff, 70 C, above the 0.2 uA budget,
which a plain stack could meet only with a ratio near 18.} 260 -170 0 0 0.25 0.25 {}
T {Bulks on vss (no isolated p-well). The top gate
sees 3.0 V to bulk, inside the 3.3 V HV rating.} 260 -10 0 0 0.25 0.25 {}
T {Estimated wire loads of the stack nodes} 420 130 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -300 0 0 {name=p1 lab=vstore}
C {devices/iopin.sym} -100 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M1 l=0.7u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p3 lab=vstore}
C {lab_pin.sym} 180 -200 0 0 {name=p4 lab=vstore}
C {lab_pin.sym} 220 -170 0 1 {name=p5 lab=n1}
C {lab_pin.sym} 220 -200 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.7u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p7 lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=p8 lab=n1}
C {lab_pin.sym} 220 30 0 1 {name=p9 lab=n2}
C {lab_pin.sym} 220 0 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M3 l=0.7u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
