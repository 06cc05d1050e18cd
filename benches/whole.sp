* whole: whole macro at 600 mV from a preset rail into the tag load
* ---------------------------------------------------------------------------
* whole.sp                whole macro start-up and wake
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/pgdet.spice
.include ../build/xschem/loadsw.spice
.include ../spice/mult.spice
.include ../spice/cherect.spice
.include rfsource.spice
.include lowrail.spice

.param emf  = 56m
.param v0   = 0.7
* (the driver starts v0 0.25 V under the corner's rising threshold)
.param vend = 2.1
.param lowrail = {v0}

* source, macro, awake
xsrc  rfin 0 rfsource emf={emf}
xdut  rfin vstore vload pg pd 0 cherect
rpd   pd 0 10k

* tag load
rload vload 0 1meg
cload vload 0 2p

* rail and stages at v0, pumping nodes mid-stage, pre-bias empty
.ic v(vstore)={v0} v(xdut.xmult.n1)={v0/4} v(xdut.xmult.n2)={v0/2} v(xdut.xmult.n3)={3*v0/4}
.ic v(xdut.xmult.x1.p)={v0/8}   v(xdut.xmult.x2.p)={3*v0/8}
.ic v(xdut.xmult.x3.p)={5*v0/8} v(xdut.xmult.x4.p)={7*v0/8}
.ic v(xdut.xmult.x1.ga)={v0/8}   v(xdut.xmult.x2.ga)={3*v0/8}
.ic v(xdut.xmult.x3.ga)={5*v0/8} v(xdut.xmult.x4.ga)={7*v0/8}
.ic v(xdut.xmult.x1.gb)={v0/4}   v(xdut.xmult.x2.gb)={v0/2}
.ic v(xdut.xmult.x3.gb)={3*v0/4} v(xdut.xmult.x4.gb)={v0}
.ic v(xdut.xmult.x1.a1)={v0/8}   v(xdut.xmult.x2.a1)={3*v0/8}
.ic v(xdut.xmult.x3.a1)={5*v0/8} v(xdut.xmult.x4.a1)={7*v0/8}
.ic v(xdut.xmult.x1.k)={v0/4}    v(xdut.xmult.x2.k)={v0/2}
.ic v(xdut.xmult.x3.k)={3*v0/4}  v(xdut.xmult.x4.k)={v0}
.ic v(vload)=0

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ mean     vload_v   v(vload)   1
*@ mean     vstore_v  v(vstore)  1
*@ mean     pg_v      v(pg)      1

.tran 22.2p 10u
.end
