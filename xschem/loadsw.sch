v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {loadsw.sch: load switch and gate driver} -120 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -440 0 0 {name=p1 lab=vstore}
C {devices/ipin.sym} -100 -400 0 0 {name=p2 lab=pg}
C {devices/ipin.sym} -100 -360 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -100 -320 0 0 {name=p4 lab=vload}
C {devices/iopin.sym} -100 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=p6 lab=pdn}
C {lab_pin.sym} 180 -300 0 0 {name=p7 lab=pd}
C {lab_pin.sym} 220 -330 0 1 {name=p8 lab=vstore}
C {lab_pin.sym} 220 -300 0 1 {name=p9 lab=vstore}
T {pd inverter, long so that\nslow pd edges draw little} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -300 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=p10 lab=pdn}
C {lab_pin.sym} 700 -300 0 0 {name=p11 lab=pd}
C {lab_pin.sym} 740 -270 0 1 {name=p12 lab=vss}
C {lab_pin.sym} 740 -300 0 1 {name=p13 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=p14 lab=gate}
C {lab_pin.sym} 1220 -300 0 0 {name=p15 lab=pg}
C {lab_pin.sym} 1260 -330 0 1 {name=p16 lab=vstore}
C {lab_pin.sym} 1260 -300 0 1 {name=p17 lab=vstore}
T {NAND pull-ups hold the gate\nat vstore at low rails} 1300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -270 0 1 {name=p18 lab=gate}
C {lab_pin.sym} 1740 -300 0 0 {name=p19 lab=pdn}
C {lab_pin.sym} 1780 -330 0 1 {name=p20 lab=vstore}
C {lab_pin.sym} 1780 -300 0 1 {name=p21 lab=vstore}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=p22 lab=gate}
C {lab_pin.sym} 180 -80 0 0 {name=p23 lab=pg}
C {lab_pin.sym} 220 -50 0 1 {name=p24 lab=mid}
C {lab_pin.sym} 220 -80 0 1 {name=p25 lab=vss}
T {NAND pull-down: about 1 uA,\n0.1 us for the switch gate} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -80 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -110 0 1 {name=p26 lab=mid}
C {lab_pin.sym} 700 -80 0 0 {name=p27 lab=pdn}
C {lab_pin.sym} 740 -50 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 740 -80 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -80 0 0 {name=M7 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -50 0 1 {name=p30 lab=vload}
C {lab_pin.sym} 1220 -80 0 0 {name=p31 lab=gate}
C {lab_pin.sym} 1260 -110 0 1 {name=p32 lab=vstore}
C {lab_pin.sym} 1260 -80 0 1 {name=p33 lab=vstore}
T {switch: 260 Ohm at 1.0 V, tt;\n330 Ohm at ss, 0 C} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 -80 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 -110 0 1 {name=p34 lab=gate}
C {lab_pin.sym} 1760 -50 0 1 {name=p35 lab=vss}
T {wire load} 1820 -120 0 0 0.2 0.2 {}
T {The switch is on only while pg is high and pd is low.} -120 360 0 0 0.25 0.25 {}
