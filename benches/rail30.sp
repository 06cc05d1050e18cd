* rail30: cherect into a rail held at 3.0 V, 600 mV, switch open
* ---------------------------------------------------------------------------
* rail30.sp               clamp against multiplier at a held 3.0 V rail
* ---------------------------------------------------------------------------

.include ../spice/mult.spice
.include ../spice/cherect.spice
.include rfsource.spice

.param emf  = 0.207
.param rail = 3.0
.param pa1 = 0.19  pa2 = 0.19  pa3 = 0.19  pa4 = 0.19
.param pb1 = 0.15  pb2 = 0.15  pb3 = 0.15  pb4 = 0.15
.param wa1 = -0.45  wa2 = -0.45  wa3 = -0.45  wa4 = -0.45
.param p1  = 0.375  p2 = 1.125  p3 = 1.875  p4 = 2.625
.param n1  = 0.75   n2 = 1.5    n3 = 2.25

* source, macro, held rail
xsrc  rfsrc 0     rfsource emf={emf}
vpin  rfsrc rfin  0
xdut  rfin  vstore vload pg pd 0 cherect
vrail vstore 0    {rail}

* power-down asserted from its own source, so that the held rail carries
* only the macro's own current
vpd   pdrive 0    {rail}
rpd   pdrive pd   10k

* tag load
rtag  vload 0     1meg
ctag  vload 0     2p

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xdut.xmult.n1)={n1} v(xdut.xmult.n2)={n2} v(xdut.xmult.n3)={n3}
.ic v(xdut.xmult.x1.p)={p1} v(xdut.xmult.x2.p)={p2} v(xdut.xmult.x3.p)={p3} v(xdut.xmult.x4.p)={p4}
.ic v(xdut.xmult.x1.ga)={p1-pa1} v(xdut.xmult.x2.ga)={p2-pa2} v(xdut.xmult.x3.ga)={p3-pa3} v(xdut.xmult.x4.ga)={p4-pa4}
.ic v(xdut.xmult.x1.gb)={n1-pb1} v(xdut.xmult.x2.gb)={n2-pb2} v(xdut.xmult.x3.gb)={n3-pb3} v(xdut.xmult.x4.gb)={rail-pb4}
.ic v(xdut.xmult.x1.a1)={p1-wa1} v(xdut.xmult.x2.a1)={p2-wa2} v(xdut.xmult.x3.a1)={p3-wa3} v(xdut.xmult.x4.a1)={p4-wa4}
.ic v(xdut.xmult.x1.k)={n1} v(xdut.xmult.x2.k)={n2} v(xdut.xmult.x3.k)={n3} v(xdut.xmult.x4.k)={rail}

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    high
* start of the search: the end of free runs of 9,000 cycles at 600 mV
*@ preset   tt      pa1=0.186753 pa2=0.183485 pa3=0.182083 pa4=0.182563 pb1=0.129213 pb2=0.114689 pb3=0.126776
*@ preset   tt      pb4=0.131004 wa1=-0.3682 wa2=-0.366633 wa3=-0.377325 wa4=-0.481948 p1=0.425951 p2=1.14998
*@ preset   tt      p3=1.8494 p4=2.57264 n1=0.790914 n2=1.5125 n3=2.21867 emf=0.0754302
*@ preset   ss_cold pa1=0.19008 pa2=0.186507 pa3=0.185788 pa4=0.186123 pb1=0.0881395 pb2=0.0642829 pb3=0.0733962
*@ preset   ss_cold pb4=0.0839773 wa1=-0.32487 wa2=-0.372812 wa3=-0.379338 wa4=-0.453362 p1=0.429056 p2=1.12914
*@ preset   ss_cold p3=1.85372 p4=2.59276 n1=0.75923 n2=1.49831 n3=2.22367 emf=0.0440282
*@ vth      sg13_lv_pmos 128u 0.2u 16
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

* The held source feeds the clamp what the multiplier does not
*@ mean     clamp_excess_na  -i(vrail)  1e9

.tran 22.2p 2.222u
.end
