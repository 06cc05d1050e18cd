v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {stage.sch: Villard stage with negative gate pre-bias} -120 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -540 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -100 -500 0 0 {name=p2 lab=lo}
C {devices/iopin.sym} -100 -460 0 0 {name=p3 lab=hi}
C {devices/iopin.sym} -100 -420 0 0 {name=p4 lab=vss}
T {Rectifiers} 160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M1 l=0.2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p5 lab=lo}
C {lab_pin.sym} 180 -300 0 0 {name=p6 lab=ga}
C {lab_pin.sym} 220 -270 0 1 {name=p7 lab=p}
C {lab_pin.sym} 220 -300 0 1 {name=p8 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M2 l=0.2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p9 lab=p}
C {lab_pin.sym} 180 -150 0 0 {name=p10 lab=gb}
C {lab_pin.sym} 220 -120 0 1 {name=p11 lab=hi}
C {lab_pin.sym} 220 -150 0 1 {name=p12 lab=hi}
T {M1 (lo to p) and M2 (p to hi): 128u in 16 fingers of 8u, L 0.2u.
Each sits in its own n-well tied to its cathode (drain).
L 0.2u has less DIBL and a lower |Vth| than 0.13u, so more
forward current per reverse leakage at the same pre-bias.
Wider devices add well, junction and gate load on p and
couple p into the stage nodes faster than their current grows.} 280 -330 0 0 0.2 0.2 {}
T {Pumping and stage capacitors} 160 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 20 0 0 {name=C1 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -10 0 0 {name=p13 lab=p}
C {lab_pin.sym} 200 50 0 0 {name=p14 lab=rf}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=p15 lab=hi}
C {lab_pin.sym} 200 190 0 0 {name=p16 lab=lo}
T {C1 2.4 pF couples rf to p, bottom plate on rf. It keeps p's
swing at 0.9 of rf against some 210 fF of wells, junctions
and gates on p.
C2 1.5 pF holds the stage, bottom plate on lo. The stage nodes
of the chain reach ground only through the series stack of
these capacitors, and the rectifiers couple p into them. At
0.4 pF they carried 74 mV of carrier, at 1.5 pF about 30 mV.} 280 0 0 0 0.2 0.2 {}
T {Pre-bias of M1} 760 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C3 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=p17 lab=p}
C {lab_pin.sym} 800 -270 0 0 {name=p18 lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M3 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=p19 lab=ga}
C {lab_pin.sym} 980 -300 0 0 {name=p20 lab=na}
C {lab_pin.sym} 1020 -270 0 1 {name=p21 lab=na}
C {lab_pin.sym} 1020 -300 0 1 {name=p22 lab=na}
C {sg13g2_pr/rhigh.sym} 1200 -300 0 0 {name=R1 w=0.5e-6 l=33.2e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=p23 lab=na}
C {lab_pin.sym} 1200 -270 0 0 {name=p24 lab=lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=p25 lab=p}
C {lab_pin.sym} 1380 -300 0 0 {name=p26 lab=ga}
C {lab_pin.sym} 1420 -270 0 1 {name=p27 lab=ga}
C {lab_pin.sym} 1420 -300 0 1 {name=p28 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=p57 lab=p}
C {lab_pin.sym} 1780 -300 0 0 {name=p58 lab=lo}
C {lab_pin.sym} 1820 -270 0 1 {name=p59 lab=ga}
C {lab_pin.sym} 1820 -300 0 1 {name=p60 lab=p}
T {C3 0.6 pF holds ga below p, bottom plate on ga. It must be large
against M1's gate, or ga does not follow p and the pre-bias ripples.
M3 (16u/1u) charges it when ga rises above lo. Gate and well sit on
its cathode na, so it conducts like an ideal diode (n near 1).
R1 (2 MOhm rhigh) bounds the charge at 600 mV, where M3 alone would
pass microamperes. That charge returns from p through M4 and M5, so it
flows backwards across M1 and costs current at a 3.0 V rail. The drop
across R1 at 200 mV is well under a millivolt.
M4 (0.15u/0.13u) limits the pre-bias. Its |Vth| falls 0.02 V more
than M3's from tt to ff_hot, so it holds the pre-bias 0.2 V below
the rectifier's |Vth| at ff_hot and costs little at tt and ss_cold.
M5 (0.15u/1u) opens at the peaks of p once p rises above lo by more
than |Vth|, at 600 mV or a high stage voltage, and holds the pre-bias
there. At 200 mV and a 0.4 V rail it stays below threshold.
No limiter returns to hi: any path from hi through R1 to lo drains
the stage at a 3.0 V rail. M4 and M5 share M1's well.} 760 -220 0 0 0.2 0.2 {}
T {Pre-bias of M2} 760 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 160 0 0 {name=C4 model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=p33 lab=gb}
C {lab_pin.sym} 800 190 0 0 {name=p34 lab=hi}
C {sg13g2_pr/rhigh.sym} 1000 160 0 0 {name=R2 w=0.5e-6 l=33.2e-6 model=rhigh body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1000 130 0 0 {name=p35 lab=gb}
C {lab_pin.sym} 1000 190 0 0 {name=p36 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M6 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=p37 lab=nb}
C {lab_pin.sym} 1180 160 0 0 {name=p38 lab=p}
C {lab_pin.sym} 1220 190 0 1 {name=p39 lab=p}
C {lab_pin.sym} 1220 160 0 1 {name=p40 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=p41 lab=hi}
C {lab_pin.sym} 1380 160 0 0 {name=p42 lab=gb}
C {lab_pin.sym} 1420 190 0 1 {name=p43 lab=gb}
C {lab_pin.sym} 1420 160 0 1 {name=p44 lab=hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=p61 lab=hi}
C {lab_pin.sym} 1780 160 0 0 {name=p62 lab=p}
C {lab_pin.sym} 1820 190 0 1 {name=p63 lab=gb}
C {lab_pin.sym} 1820 160 0 1 {name=p64 lab=hi}
T {The same for M2 from hi: C4 bottom plate on hi, R2 on the gb side so
that its body load stays off p. M6 charges on the low swing of p, with
gate and well on p in M1's well. M7 limits, M8 opens when p falls
below hi by more than |Vth|. M7 and M8 share M2's well.} 760 240 0 0 0.2 0.2 {}
T {Estimated wells and wires} 160 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 360 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 330 0 0 {name=p49 lab=p}
C {lab_pin.sym} 200 390 0 0 {name=p50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 360 0 0 {name=C6 model=cparasitic C=37f spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=p51 lab=hi}
C {lab_pin.sym} 400 390 0 0 {name=p52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 360 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=p53 lab=ga}
C {lab_pin.sym} 600 390 0 0 {name=p54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 360 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=p55 lab=gb}
C {lab_pin.sym} 700 390 0 0 {name=p56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 360 0 0 {name=C9 model=cparasitic C=21f spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=p65 lab=na}
C {lab_pin.sym} 800 390 0 0 {name=p66 lab=vss}
T {C5 on p: M1's well with M4, M5 and M6, 140 um2 and 52 um around
it, 0.07 x 140 + 0.47 x 52 + 5.6 = 40 fF, plus 10 fF of wire.
C6 on hi: M2's well with M7 and M8, 100 um2 and 41 um, 32 fF,
plus 5 fF of wire.
C7, C8: gate wires. C9: M3's own well on na, 40 um2 and 27 um.} 160 420 0 0 0.2 0.2 {}
