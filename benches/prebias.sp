* prebias.sp: pre-biased multiplier into a rail held at 0.4 V, 200 mV
* ---------------------------------------------------------------------------
* prebias.sp              pre-biased chain into a held 0.4 V rail
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include rfsource.spice

* The gain is stated on the schematic, so this chain is built from the
* schematic stage here rather than taken from the drawn multiplier.
.subckt chain rfin vout vss
x1 rfin vss n1   vss stage
x2 rfin n1  n2   vss stage
x3 rfin n2  n3   vss stage
x4 rfin n3  vout vss stage
.ends chain

.param emf  = 13m
.param rail = 0.4
.param pa1 = 0.18  pa2 = 0.18  pa3 = 0.18  pa4 = 0.18
.param pb1 = 0.16  pb2 = 0.16  pb3 = 0.16  pb4 = 0.16
.param wa1 = 0.04  wa2 = 0.04  wa3 = 0.04  wa4 = 0.04
.param p1  = 0.05   p2 = 0.15   p3 = 0.25   p4 = 0.35
.param n1  = 0.1    n2 = 0.2    n3 = 0.3

* source, chain and held rail
xsrc  rfin 0    rfsource emf={emf} cin=775f
xdut  rfin vout 0 chain
vrail vout 0    {rail}

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xdut.n1)={n1} v(xdut.n2)={n2} v(xdut.n3)={n3}
.ic v(xdut.x1.p)={p1} v(xdut.x2.p)={p2} v(xdut.x3.p)={p3} v(xdut.x4.p)={p4}
.ic v(xdut.x1.ga)={p1-pa1} v(xdut.x2.ga)={p2-pa2} v(xdut.x3.ga)={p3-pa3} v(xdut.x4.ga)={p4-pa4}
.ic v(xdut.x1.gb)={n1-pb1} v(xdut.x2.gb)={n2-pb2} v(xdut.x3.gb)={n3-pb3} v(xdut.x4.gb)={rail-pb4}
.ic v(xdut.x1.a1)={p1-wa1} v(xdut.x2.a1)={p2-wa2} v(xdut.x3.a1)={p3-wa3} v(xdut.x4.a1)={p4-wa4}
.ic v(xdut.x1.k)={n1} v(xdut.x2.k)={n2} v(xdut.x3.k)={n3} v(xdut.x4.k)={rail}

*@ carrier  rfin  0.2  900meg
*@ emf      emf   50
*@ worse    low
* start of the search: the balance of a search at tt that resolved in 3 rounds
*@ preset   tt      pa1=0.166744 pa2=0.166277 pa3=0.167675 pa4=0.171245 pb1=0.143204 pb2=0.135732 pb3=0.142875
*@ preset   tt      pb4=0.162677 wa1=0.0399543 wa2=0.0472029 wa3=0.0395538 wa4=0.0166202 p1=0.0733796 p2=0.163782
*@ preset   tt      p3=0.237997 p4=0.330856 n1=0.110007 n2=0.189666 n3=0.275038 emf=0.0963219
*@ slopes   prebias.slopes.json
*@ hold     pa1   xdut.x1.p        xdut.x1.ga       prebias
*@ hold     pa2   xdut.x2.p        xdut.x2.ga       prebias
*@ hold     pa3   xdut.x3.p        xdut.x3.ga       prebias
*@ hold     pa4   xdut.x4.p        xdut.x4.ga       prebias
*@ hold     pb1   xdut.n1          xdut.x1.gb       prebias
*@ hold     pb2   xdut.n2          xdut.x2.gb       prebias
*@ hold     pb3   xdut.n3          xdut.x3.gb       prebias
*@ hold     pb4   vout             xdut.x4.gb       prebias
*@ hold     wa1   xdut.x1.p        xdut.x1.a1
*@ hold     wa2   xdut.x2.p        xdut.x2.a1
*@ hold     wa3   xdut.x3.p        xdut.x3.a1
*@ hold     wa4   xdut.x4.p        xdut.x4.a1
*@ stage    p1    xdut.x1.p
*@ stage    p2    xdut.x2.p
*@ stage    p3    xdut.x3.p
*@ stage    p4    xdut.x4.p
*@ stage    n1    xdut.n1
*@ stage    n2    xdut.n2
*@ stage    n3    xdut.n3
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
