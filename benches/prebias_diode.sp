* prebias_diode.sp: diode-gated multiplier into a rail held at 0.4 V, 200 mV
* ---------------------------------------------------------------------------
* prebias_diode.sp        diode-gated chain into a held 0.4 V rail
* ---------------------------------------------------------------------------

.include ../build/xschem/stage_diode.spice
.include ../spice/mult_diode.spice
.include rfsource.spice

.param emf  = 190m
.param rail = 0.4
.param p1   = 0.05   p2 = 0.15   p3 = 0.25   p4 = 0.35
.param n1   = 0.1    n2 = 0.2    n3 = 0.3

* source, chain and held rail
xsrc  rfsrc 0    rfsource emf={emf} cin=775f
vpin  rfsrc rfin 0
xdut  rfin vout 0 mult_diode
vrail vout 0    {rail}

* steady state of the stages and the pumping nodes
.ic v(xdut.n1)={n1} v(xdut.n2)={n2} v(xdut.n3)={n3}
.ic v(xdut.x1.p)={p1} v(xdut.x2.p)={p2} v(xdut.x3.p)={p3} v(xdut.x4.p)={p4}

*@ carrier  rfin  0.2  900meg
*@ emf      emf   50
*@ pin      vpin
*@ follow   p1    v(xdut.x1.p)
*@ follow   p2    v(xdut.x2.p)
*@ follow   p3    v(xdut.x3.p)
*@ follow   p4    v(xdut.x4.p)
*@ follow   n1    v(xdut.n1)
*@ follow   n2    v(xdut.n2)
*@ follow   n3    v(xdut.n3)
*@ mean     iout_ua  i(vrail)  1e6

.tran 22.2p 2.222u
.end
