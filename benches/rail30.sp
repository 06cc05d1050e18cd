* rail30: macro into a rail held at 3.0 V, 600 mV, switch open
* ---------------------------------------------------------------------------
* rail30.sp               clamp against multiplier at a held 3.0 V rail
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/pgdet.spice
.include ../build/xschem/loadsw.spice
.include ../spice/mult.spice
.include rfsource.spice

.param emf  = 0.3
.param rail = 3.0
.param pa1 = 0.05  pa2 = 0.05  pa3 = 0.05  pa4 = 0.05
.param pb1 = 0.05  pb2 = 0.05  pb3 = 0.05  pb4 = 0.05
.param p1  = 0.375  p2 = 1.125  p3 = 1.875  p4 = 2.625
.param n1  = 0.75   n2 = 1.5    n3 = 2.25

* The bench ground is named vss, so that the stress lines can reach the
* first stage's lo terminal; ngspice saves no v(0).
vvss  vss 0 0

* source and held rail
xsrc  rfin vss rfsource emf={emf}
vrail vstore vss {rail}

* macro from its blocks as in cherect.spice, with 0 V ammeters at the
* multiplier's output and the clamp's input
xmult   rfin vmult vss mult
vmult   vmult vstore 0
xcstore vstore vss cap_cmim w=70.7u l=70.7u m=4
vclamp  vstore vclamp 0
xclamp  vclamp vss clamp
xpgdet  vstore pd pg vss pgdet
xloadsw vstore pg pd vload vss loadsw

* power-down asserted from the rail
rpd   vstore pd 10k

* tag load
rload vload vss 1meg
cload vload vss 2p

* steady state of the stages, the pumping nodes and the pre-bias
.ic v(xmult.n1)={n1} v(xmult.n2)={n2} v(xmult.n3)={n3}
.ic v(xmult.x1.p)={p1} v(xmult.x2.p)={p2} v(xmult.x3.p)={p3} v(xmult.x4.p)={p4}
.ic v(xmult.x1.ga)={p1-pa1} v(xmult.x2.ga)={p2-pa2} v(xmult.x3.ga)={p3-pa3} v(xmult.x4.ga)={p4-pa4}
.ic v(xmult.x1.gb)={n1-pb1} v(xmult.x2.gb)={n2-pb2} v(xmult.x3.gb)={n3-pb3} v(xmult.x4.gb)={rail-pb4}

*@ carrier  rfin  0.6  900meg
*@ emf      emf   50
*@ hold     pa1   xmult.x1.p  xmult.x1.ga  prebias
*@ hold     pa2   xmult.x2.p  xmult.x2.ga  prebias
*@ hold     pa3   xmult.x3.p  xmult.x3.ga  prebias
*@ hold     pa4   xmult.x4.p  xmult.x4.ga  prebias
*@ hold     pb1   xmult.n1    xmult.x1.gb  prebias
*@ hold     pb2   xmult.n2    xmult.x2.gb  prebias
*@ hold     pb3   xmult.n3    xmult.x3.gb  prebias
*@ hold     pb4   vmult       xmult.x4.gb  prebias
*@ follow   p1    v(xmult.x1.p)
*@ follow   p2    v(xmult.x2.p)
*@ follow   p3    v(xmult.x3.p)
*@ follow   p4    v(xmult.x4.p)
*@ follow   n1    v(xmult.n1)
*@ follow   n2    v(xmult.n2)
*@ follow   n3    v(xmult.n3)
*@ mean     mult_na          i(vmult)             1e9
*@ mean     clamp_na         i(vclamp)            1e9
*@ mean     clamp_excess_na  i(vclamp)-i(vmult)   1e9

* terminals of the LV devices of each stage: rectifier M1 with its bleeder
* and peak limiter, M2 with its own, and the two charging diodes
*@ stress lv_stress_v  xmult.x1.p   xmult.x1.ga  vss
*@ stress lv_stress_v  xmult.n1   xmult.x1.gb  xmult.x1.p
*@ stress lv_stress_v  xmult.x1.na  xmult.x1.ga
*@ stress lv_stress_v  xmult.x1.p   xmult.x1.nb
*@ stress lv_stress_v  xmult.x2.p   xmult.x2.ga  xmult.n1
*@ stress lv_stress_v  xmult.n2   xmult.x2.gb  xmult.x2.p
*@ stress lv_stress_v  xmult.x2.na  xmult.x2.ga
*@ stress lv_stress_v  xmult.x2.p   xmult.x2.nb
*@ stress lv_stress_v  xmult.x3.p   xmult.x3.ga  xmult.n2
*@ stress lv_stress_v  xmult.n3   xmult.x3.gb  xmult.x3.p
*@ stress lv_stress_v  xmult.x3.na  xmult.x3.ga
*@ stress lv_stress_v  xmult.x3.p   xmult.x3.nb
*@ stress lv_stress_v  xmult.x4.p   xmult.x4.ga  xmult.n3
*@ stress lv_stress_v  vmult      xmult.x4.gb  xmult.x4.p
*@ stress lv_stress_v  xmult.x4.na  xmult.x4.ga
*@ stress lv_stress_v  xmult.x4.p   xmult.x4.nb

.tran 22.2p 2.222u
.end
