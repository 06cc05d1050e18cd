* rail30_mult: multiplier alone into a rail held at 3.0 V, 600 mV
* ---------------------------------------------------------------------------
* rail30_mult.sp          multiplier current and LV stress at 3.0 V
* ---------------------------------------------------------------------------

* Run by the rail30 bench at the EMF and presets that rail30.sp was
* levelled and balanced at, so that mult_na is the current of the same
* chain in the same state.

.include ../build/xschem/stage.spice
.include ../spice/mult.spice
.include rfsource.spice

.param emf  = 0.207
.param rail = 3.0
.param pa1 = 0.19  pa2 = 0.19  pa3 = 0.19  pa4 = 0.19
.param pb1 = 0.15  pb2 = 0.15  pb3 = 0.15  pb4 = 0.15
.param wa1 = -0.45  wa2 = -0.45  wa3 = -0.45  wa4 = -0.45
.param p1  = 0.375  p2 = 1.125  p3 = 1.875  p4 = 2.625
.param n1  = 0.75   n2 = 1.5    n3 = 2.25

* The bench ground is named vss, so that the stress lines can reach the
* first stage's lo terminal; ngspice saves no v(0).
vvss  vss   0     0

* source, chain, held rail
xsrc  rfin  vss   rfsource emf={emf}
xdut  rfin  vout  vss mult
vrail vout  vss   {rail}

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xdut.n1)={n1} v(xdut.n2)={n2} v(xdut.n3)={n3}
.ic v(xdut.x1.p)={p1} v(xdut.x2.p)={p2} v(xdut.x3.p)={p3} v(xdut.x4.p)={p4}
.ic v(xdut.x1.ga)={p1-pa1} v(xdut.x2.ga)={p2-pa2} v(xdut.x3.ga)={p3-pa3} v(xdut.x4.ga)={p4-pa4}
.ic v(xdut.x1.gb)={n1-pb1} v(xdut.x2.gb)={n2-pb2} v(xdut.x3.gb)={n3-pb3} v(xdut.x4.gb)={rail-pb4}
.ic v(xdut.x1.a1)={p1-wa1} v(xdut.x2.a1)={p2-wa2} v(xdut.x3.a1)={p3-wa3} v(xdut.x4.a1)={p4-wa4}
.ic v(xdut.x1.k)={n1} v(xdut.x2.k)={n2} v(xdut.x3.k)={n3} v(xdut.x4.k)={rail}

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ mean     mult_na  i(vrail)  1e9

* terminals of the LV devices of each stage: M1 with its limiter, M2 with
* its limiter and clamp, and the three ladder diodes
*@ stress lv_stress_v  xdut.x1.p   xdut.x1.ga  vss
*@ stress lv_stress_v  xdut.n1     xdut.x1.gb  xdut.x1.p
*@ stress lv_stress_v  xdut.x1.ga  xdut.x1.gb  xdut.x1.a1
*@ stress lv_stress_v  xdut.x1.a1  xdut.x1.k
*@ stress lv_stress_v  xdut.x2.p   xdut.x2.ga  xdut.n1
*@ stress lv_stress_v  xdut.n2     xdut.x2.gb  xdut.x2.p
*@ stress lv_stress_v  xdut.x2.ga  xdut.x2.gb  xdut.x2.a1
*@ stress lv_stress_v  xdut.x2.a1  xdut.x2.k
*@ stress lv_stress_v  xdut.x3.p   xdut.x3.ga  xdut.n2
*@ stress lv_stress_v  xdut.n3     xdut.x3.gb  xdut.x3.p
*@ stress lv_stress_v  xdut.x3.ga  xdut.x3.gb  xdut.x3.a1
*@ stress lv_stress_v  xdut.x3.a1  xdut.x3.k
*@ stress lv_stress_v  xdut.x4.p   xdut.x4.ga  xdut.n3
*@ stress lv_stress_v  vout        xdut.x4.gb  xdut.x4.p
*@ stress lv_stress_v  xdut.x4.ga  xdut.x4.gb  xdut.x4.a1
*@ stress lv_stress_v  xdut.x4.a1  xdut.x4.k

.tran 22.2p 2.222u
.end
