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
.param pa1 = 0.05  pa2 = 0.05  pa3 = 0.05  pa4 = 0.05
.param pb1 = 0.05  pb2 = 0.05  pb3 = 0.05  pb4 = 0.05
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

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ mean     mult_na  i(vrail)  1e9

* terminals of the LV devices of each stage: rectifier M1 with its bleeder
* and peak limiter, M2 with its own, and the two charging diodes
*@ stress lv_stress_v  xdut.x1.p   xdut.x1.ga  vss
*@ stress lv_stress_v  xdut.n1     xdut.x1.gb  xdut.x1.p
*@ stress lv_stress_v  xdut.x1.na  xdut.x1.ga
*@ stress lv_stress_v  xdut.x1.p   xdut.x1.nb
*@ stress lv_stress_v  xdut.x2.p   xdut.x2.ga  xdut.n1
*@ stress lv_stress_v  xdut.n2     xdut.x2.gb  xdut.x2.p
*@ stress lv_stress_v  xdut.x2.na  xdut.x2.ga
*@ stress lv_stress_v  xdut.x2.p   xdut.x2.nb
*@ stress lv_stress_v  xdut.x3.p   xdut.x3.ga  xdut.n2
*@ stress lv_stress_v  xdut.n3     xdut.x3.gb  xdut.x3.p
*@ stress lv_stress_v  xdut.x3.na  xdut.x3.ga
*@ stress lv_stress_v  xdut.x3.p   xdut.x3.nb
*@ stress lv_stress_v  xdut.x4.p   xdut.x4.ga  xdut.n3
*@ stress lv_stress_v  vout        xdut.x4.gb  xdut.x4.p
*@ stress lv_stress_v  xdut.x4.na  xdut.x4.ga
*@ stress lv_stress_v  xdut.x4.p   xdut.x4.nb

.tran 22.2p 2.222u
.end
