* dropout: chain on a held 1.8 V rail after its 600 mV carrier stops
* ---------------------------------------------------------------------------
* dropout.sp              chain current after the carrier stops
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include ../spice/mult.spice
.include rfsource.spice

.param emf  = 0.2
.param rail = 1.8
.param stop = 1
.param pa1 = 0.19  pa2 = 0.19  pa3 = 0.19  pa4 = 0.19
.param pb1 = 0.15  pb2 = 0.15  pb3 = 0.15  pb4 = 0.15
.param wa1 = -0.3  wa2 = -0.3  wa3 = -0.3  wa4 = -0.3
.param p1  = 0.225  p2 = 0.675  p3 = 1.125  p4 = 1.575
.param n1  = 0.45   n2 = 0.9    n3 = 1.35

* The carrier runs until time stop, which the driver sets only for the run
* that measures the dropout; the levelling runs keep it far beyond their end.
xsrc  rfin 0 rfburst emf={emf} stop={stop}

* chain alone into the held rail, 0 V ammeter at its output
xmult rfin vmult 0 mult
vmult vmult vstore 0
vrail vstore 0 {rail}

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xmult.n1)={n1} v(xmult.n2)={n2} v(xmult.n3)={n3}
.ic v(xmult.x1.p)={p1} v(xmult.x2.p)={p2} v(xmult.x3.p)={p3} v(xmult.x4.p)={p4}
.ic v(xmult.x1.ga)={p1-pa1} v(xmult.x2.ga)={p2-pa2} v(xmult.x3.ga)={p3-pa3} v(xmult.x4.ga)={p4-pa4}
.ic v(xmult.x1.gb)={n1-pb1} v(xmult.x2.gb)={n2-pb2} v(xmult.x3.gb)={n3-pb3} v(xmult.x4.gb)={rail-pb4}
.ic v(xmult.x1.a1)={p1-wa1} v(xmult.x2.a1)={p2-wa2} v(xmult.x3.a1)={p3-wa3} v(xmult.x4.a1)={p4-wa4}
.ic v(xmult.x1.k)={n1} v(xmult.x2.k)={n2} v(xmult.x3.k)={n3} v(xmult.x4.k)={rail}

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ worse    high
*@ hold     pa1   xmult.x1.p  xmult.x1.ga  prebias
*@ hold     pa2   xmult.x2.p  xmult.x2.ga  prebias
*@ hold     pa3   xmult.x3.p  xmult.x3.ga  prebias
*@ hold     pa4   xmult.x4.p  xmult.x4.ga  prebias
*@ hold     pb1   xmult.n1    xmult.x1.gb  prebias
*@ hold     pb2   xmult.n2    xmult.x2.gb  prebias
*@ hold     pb3   xmult.n3    xmult.x3.gb  prebias
*@ hold     pb4   vmult       xmult.x4.gb  prebias
*@ hold     wa1   xmult.x1.p  xmult.x1.a1
*@ hold     wa2   xmult.x2.p  xmult.x2.a1
*@ hold     wa3   xmult.x3.p  xmult.x3.a1
*@ hold     wa4   xmult.x4.p  xmult.x4.a1
*@ stage    p1    xmult.x1.p
*@ stage    p2    xmult.x2.p
*@ stage    p3    xmult.x3.p
*@ stage    p4    xmult.x4.p
*@ stage    n1    xmult.n1
*@ stage    n2    xmult.n2
*@ stage    n3    xmult.n3
*@ follow   p1    v(xmult.x1.p)
*@ follow   p2    v(xmult.x2.p)
*@ follow   p3    v(xmult.x3.p)
*@ follow   p4    v(xmult.x4.p)
*@ follow   n1    v(xmult.n1)
*@ follow   n2    v(xmult.n2)
*@ follow   n3    v(xmult.n3)
*@ mean     iout_na  i(vmult)  1e9

.tran 22.2p 2.222u
.end
