* rail10.sp: cherect awake, rail held at 1.0 V, 400 mV, tag load
* ---------------------------------------------------------------------------
* rail10.sp               held 1.0 V rail at 400 mV amplitude
* ---------------------------------------------------------------------------

.include ../spice/mult.spice
.include ../spice/cherect.spice
.include rfsource.spice

* detector and switch at a low rail
.param lowrail = {rail}
.include lowrail.spice

.param emf  = 70m
.param rail = 1.0
.param pa1 = 0.18  pa2 = 0.18  pa3 = 0.18  pa4 = 0.18
.param pb1 = 0.16  pb2 = 0.16  pb3 = 0.16  pb4 = 0.16
.param wa1 = 0.0  wa2 = 0.0  wa3 = 0.0  wa4 = 0.0
.param p1  = 0.125  p2 = 0.375  p3 = 0.625  p4 = 0.875
.param n1  = 0.25   n2 = 0.5    n3 = 0.75

* source, macro, held rail, awake, tag load
xsrc  rfsrc 0     rfsource emf={emf}
vpin  rfsrc rfin  0
xdut  rfin  vstore vload pg pd 0 cherect
vrail vstore 0    {rail}
vpd   pdrive 0    0
rpd   pdrive pd   10k
rtag  vload 0     1meg
ctag  vload 0     2p

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xdut.xmult.n1)={n1} v(xdut.xmult.n2)={n2} v(xdut.xmult.n3)={n3}
.ic v(xdut.xmult.x1.p)={p1} v(xdut.xmult.x2.p)={p2} v(xdut.xmult.x3.p)={p3} v(xdut.xmult.x4.p)={p4}
.ic v(xdut.xmult.x1.ga)={p1-pa1} v(xdut.xmult.x2.ga)={p2-pa2} v(xdut.xmult.x3.ga)={p3-pa3} v(xdut.xmult.x4.ga)={p4-pa4}
.ic v(xdut.xmult.x1.gb)={n1-pb1} v(xdut.xmult.x2.gb)={n2-pb2} v(xdut.xmult.x3.gb)={n3-pb3} v(xdut.xmult.x4.gb)={rail-pb4}
.ic v(xdut.xmult.x1.a1)={p1-wa1} v(xdut.xmult.x2.a1)={p2-wa2} v(xdut.xmult.x3.a1)={p3-wa3} v(xdut.xmult.x4.a1)={p4-wa4}
.ic v(xdut.xmult.x1.k)={n1} v(xdut.xmult.x2.k)={n2} v(xdut.xmult.x3.k)={n3} v(xdut.xmult.x4.k)={rail}

*@ carrier  rfin  0.4  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    low
*@ efficiency eff_pct iout_ua rail
*@ hold     pa1   xdut.xmult.x1.p  xdut.xmult.x1.ga prebias
*@ hold     pa2   xdut.xmult.x2.p  xdut.xmult.x2.ga prebias
*@ hold     pa3   xdut.xmult.x3.p  xdut.xmult.x3.ga prebias
*@ hold     pa4   xdut.xmult.x4.p  xdut.xmult.x4.ga prebias
*@ hold     pb1   xdut.xmult.n1    xdut.xmult.x1.gb prebias
*@ hold     pb2   xdut.xmult.n2    xdut.xmult.x2.gb prebias
*@ hold     pb3   xdut.xmult.n3    xdut.xmult.x3.gb prebias
*@ hold     pb4   vstore           xdut.xmult.x4.gb prebias
*@ hold     wa1   xdut.xmult.x1.p  xdut.xmult.x1.a1
*@ hold     wa2   xdut.xmult.x2.p  xdut.xmult.x2.a1
*@ hold     wa3   xdut.xmult.x3.p  xdut.xmult.x3.a1
*@ hold     wa4   xdut.xmult.x4.p  xdut.xmult.x4.a1
*@ stage    p1    xdut.xmult.x1.p
*@ stage    p2    xdut.xmult.x2.p
*@ stage    p3    xdut.xmult.x3.p
*@ stage    p4    xdut.xmult.x4.p
*@ stage    n1    xdut.xmult.n1
*@ stage    n2    xdut.xmult.n2
*@ stage    n3    xdut.xmult.n3
*@ follow   p1    v(xdut.xmult.x1.p)
*@ follow   p2    v(xdut.xmult.x2.p)
*@ follow   p3    v(xdut.xmult.x3.p)
*@ follow   p4    v(xdut.xmult.x4.p)
*@ follow   n1    v(xdut.xmult.n1)
*@ follow   n2    v(xdut.xmult.n2)
*@ follow   n3    v(xdut.xmult.n3)
*@ mean     iout_ua  i(vrail)  1e6

.tran 22.2p 2.222u
.end
