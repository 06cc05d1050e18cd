* core04.sp: drawn multiplier alone, rail held at 0.4 V, 200 mV
* ---------------------------------------------------------------------------
* core04.sp               drawn multiplier into a held 0.4 V rail
* ---------------------------------------------------------------------------

.include ../spice/mult.spice
.include rfsource.spice

.param emf  = 34m
.param rail = 0.4
.param pa1 = 0.18  pa2 = 0.18  pa3 = 0.18  pa4 = 0.18
.param pb1 = 0.16  pb2 = 0.16  pb3 = 0.16  pb4 = 0.16
.param wa1 = 0.04  wa2 = 0.04  wa3 = 0.04  wa4 = 0.04
.param p1  = 0.05   p2 = 0.15   p3 = 0.25   p4 = 0.35
.param n1  = 0.1    n2 = 0.2    n3 = 0.3

* source, multiplier, held rail
xsrc  rfsrc 0     rfsource emf={emf}
vpin  rfsrc rfin  0
xmult rfin  vstore 0 mult
vrail vstore 0    {rail}

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xmult.n1)={n1} v(xmult.n2)={n2} v(xmult.n3)={n3}
.ic v(xmult.x1.p)={p1} v(xmult.x2.p)={p2} v(xmult.x3.p)={p3} v(xmult.x4.p)={p4}
.ic v(xmult.x1.ga)={p1-pa1} v(xmult.x2.ga)={p2-pa2} v(xmult.x3.ga)={p3-pa3} v(xmult.x4.ga)={p4-pa4}
.ic v(xmult.x1.gb)={n1-pb1} v(xmult.x2.gb)={n2-pb2} v(xmult.x3.gb)={n3-pb3} v(xmult.x4.gb)={rail-pb4}
.ic v(xmult.x1.a1)={p1-wa1} v(xmult.x2.a1)={p2-wa2} v(xmult.x3.a1)={p3-wa3} v(xmult.x4.a1)={p4-wa4}
.ic v(xmult.x1.k)={n1} v(xmult.x2.k)={n2} v(xmult.x3.k)={n3} v(xmult.x4.k)={rail}

*@ carrier  rfin  0.2  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    low
*@ preset   tt      pa1=0.156415 pa2=0.156571 pa3=0.159134 pa4=0.164312 pb1=0.137126 pb2=0.129546 pb3=0.13787
*@ preset   tt      pb4=0.157499 wa1=0.0350324 wa2=0.0427004 wa3=0.0345909 wa4=0.0107339 p1=0.0729339 p2=0.161803
*@ preset   tt      p3=0.234153 p4=0.327526 n1=0.110594 n2=0.188484 n3=0.273232 emf=0.0177215
* tt and ff_hot are balances that rail04 bracketed on the same drawn chain;
* ss_cold is the last point of an unresolved search, a start and not a
* balance
*@ preset   ss_cold pa1=0.16053 pa2=0.15744 pa3=0.1587 pa4=0.16597 pb1=0.15076 pb2=0.14181 pb3=0.14602
*@ preset   ss_cold pb4=0.14984 wa1=0.04678 wa2=0.053 wa3=0.04106 wa4=0.01195 p1=0.07282 p2=0.16591
*@ preset   ss_cold p3=0.2406 p4=0.33599 n1=0.11662 n2=0.19729 n3=0.28196 emf=0.04713
*@ preset   ff_hot  pa1=0.136081 pa2=0.135346 pa3=0.138184 pa4=0.145345 pb1=0.122631 pb2=0.115757 pb3=0.1238
*@ preset   ff_hot  pb4=0.145131 wa1=0.0254704 wa2=0.0318891 wa3=0.024384 wa4=0.00223418 p1=0.0706267 p2=0.159369
*@ preset   ff_hot  p3=0.23284 p4=0.326265 n1=0.111275 n2=0.190507 n3=0.275168 emf=0.0605171
* rail04 and core04 drive the same chain into 0.4 V, so they share the
* search's stored slopes
*@ slopes   chain04.slopes.json
*@ efficiency eff_pct iout_ua rail
*@ vth      sg13_lv_pmos 128u 0.2u 16
*@ hold     pa1   xmult.x1.p  xmult.x1.ga prebias
*@ hold     pa2   xmult.x2.p  xmult.x2.ga prebias
*@ hold     pa3   xmult.x3.p  xmult.x3.ga prebias
*@ hold     pa4   xmult.x4.p  xmult.x4.ga prebias
*@ hold     pb1   xmult.n1    xmult.x1.gb prebias
*@ hold     pb2   xmult.n2    xmult.x2.gb prebias
*@ hold     pb3   xmult.n3    xmult.x3.gb prebias
*@ hold     pb4   vstore      xmult.x4.gb prebias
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
*@ mean     iout_ua  i(vrail)  1e6

.tran 22.2p 2.222u
.end
