* rail04.sp: cherect awake, rail held at 0.4 V, 200 mV, tag load
* ---------------------------------------------------------------------------
* rail04.sp               held 0.4 V rail at 200 mV amplitude
* ---------------------------------------------------------------------------

.include ../spice/cherect.spice
.include rfsource.spice

* detector and switch at a low rail
.param lowrail = {rail}
.include lowrail.spice

.param emf  = 34m
.param rail = 0.4
.param pa1 = 0.18  pa2 = 0.18  pa3 = 0.18  pa4 = 0.18
.param pb1 = 0.16  pb2 = 0.16  pb3 = 0.16  pb4 = 0.16
.param wa1 = 0.04  wa2 = 0.04  wa3 = 0.04  wa4 = 0.04
.param p1  = 0.05   p2 = 0.15   p3 = 0.25   p4 = 0.35
.param n1  = 0.1    n2 = 0.2    n3 = 0.3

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

*@ carrier  rfin  0.2  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    low
*@ preset   tt      emf=0.100355 pa1=0.17955 pa2=0.17988 pa3=0.17951 pa4=0.17511
*@ preset   tt      pb1=0.15990 pb2=0.15782 pb3=0.15809 pb4=0.16189
*@ preset   tt      wa1=0.04252 wa2=0.04502 wa3=0.04491 wa4=0.02504
*@ preset   ss_cold emf=0.163031 pa1=0.18080 pa2=0.17340 pa3=0.17266 pa4=0.18285
*@ preset   ss_cold pb1=0.16285 pb2=0.15715 pb3=0.15655 pb4=0.16077
*@ preset   ss_cold wa1=0.04031 wa2=0.04709 wa3=0.04114 wa4=0.03715
*@ preset   ff_hot  emf=0.140042 pa1=0.15250 pa2=0.15190 pa3=0.15421 pa4=0.15941
*@ preset   ff_hot  pb1=0.13460 pb2=0.12767 pb3=0.13518 pb4=0.15453
*@ preset   ff_hot  wa1=0.03228 wa2=0.03922 wa3=0.03147 wa4=0.00849
*@ efficiency eff_pct iout_ua rail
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
