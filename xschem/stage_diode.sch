v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {stage_diode.sch: Villard stage with diode-connected rectifiers} -120 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -540 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -100 -500 0 0 {name=p2 lab=lo}
C {devices/iopin.sym} -100 -460 0 0 {name=p3 lab=hi}
C {devices/iopin.sym} -100 -420 0 0 {name=p4 lab=vss}
T {Rectifiers} 160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p5 lab=lo}
C {lab_pin.sym} 180 -300 0 0 {name=p6 lab=p}
C {lab_pin.sym} 220 -270 0 1 {name=p7 lab=p}
C {lab_pin.sym} 220 -300 0 1 {name=p8 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M2 l=0.2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p9 lab=p}
C {lab_pin.sym} 180 -150 0 0 {name=p10 lab=hi}
C {lab_pin.sym} 220 -120 0 1 {name=p11 lab=hi}
C {lab_pin.sym} 220 -150 0 1 {name=p12 lab=hi}
T {M1 and M2 as in stage, with each gate on its own drain and no
pre-bias: the reference chain for the pre-bias gain.} 280 -330 0 0 0.2 0.2 {}
T {Pumping and stage capacitors} 160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=C1 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -10 0 0 {name=p13 lab=p}
C {lab_pin.sym} 200 50 0 0 {name=p14 lab=rf}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=p15 lab=hi}
C {lab_pin.sym} 200 190 0 0 {name=p16 lab=lo}
T {C1 2.4 pF and C2 1.5 pF as in stage.} 280 0 0 0 0.2 0.2 {}
T {Estimated wells and wires} 160 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 360 0 0 {name=C5 model=cparasitic C=41f spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=p49 lab=p}
C {lab_pin.sym} 200 390 0 0 {name=p50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 360 0 0 {name=C6 model=cparasitic C=36f spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=p51 lab=hi}
C {lab_pin.sym} 400 390 0 0 {name=p52 lab=vss}
T {C5 on p: M1's well alone, 97 um2 and 40 um around it,
gives 31 fF, plus 10 fF of wire. C6 on hi: M2's well,
31 fF, plus 5 fF of wire.} 160 420 0 0 0.2 0.2 {}
