* stagefit_inner.sp: third stage of the chain, lo beside stages 1 and 2, hi beside stage 4
* ---------------------------------------------------------------------------
* stagefit_inner.sp       inner drawn stage for the fit of the model
* ---------------------------------------------------------------------------

.include ../build/layout/stage_drawn.spice
.include rfsource.spice

* lo_v, hi_v, below_c, below_k, above_c and above_k are set by
* cherect.modelbench for each point of the fit (lo at 0.3 V). Its start
* values come from the presets named CORNER/SPAN, with SPAN = hi - lo and
* p1 given at lo = 0 V (as is the default); modelbench moves p1 up with lo.
.param emf     = 50m
.param lo_v    = 0.3
.param hi_v    = 0.38
.param below_c = 1117f
.param below_k = 0.176
.param above_c = 1612f
.param above_k = 0.0513
.param pa1     = 0.16  pb1 = 0.14  wa1 = 0.035
.param p1      = 0.045

* source, stage
* cin is a quarter of the drawn chain's 1058 fF, one stage of four
xsrc  rfsrc 0    rfsource emf={emf} cin=264.5f
vpin  rfsrc rf   0
xdut  rf    lo   hi  0  stage_drawn

* lo held through a damped choke, beside stages 1 and 2 seen from n2, from
* their port admittances at 900 MHz (below_c) and the share of the carrier
* that they leave on n2 when open (below_k). The shares are B sources,
* because a search run with an E source stopped at its first step (timestep
* too small at eabv) and the same deck with B sources ran through.
vlo   lo_dc 0    {lo_v}
llo   lo_dc lo   100u
rlo   lo_dc lo   10k
cblw  lo    blw  {below_c}
rblw  blw   blw_e  1
bblw  blw_e 0    v = {below_k} * v(rf)

* hi held the same way, beside stage 4 seen from n3 with the rail at AC
* ground (above_c, above_k); vhi reads the stage's current into hi
vhi   hi_dc 0    {hi_v}
lhi   hi_dc hi   100u
rhi   hi_dc hi   10k
cabv  hi    abv  {above_c}
rabv  abv   abv_e  1
babv  abv_e 0    v = {above_k} * v(rf)

* steady state of the pumping node and the pre-bias
.ic v(xdut.p)={p1} v(xdut.ga)={p1-pa1} v(xdut.gb)={hi_v-pb1}
.ic v(xdut.a1)={p1-wa1} v(xdut.k)={hi_v}

* A search run of the drawn stage stalled at its first step (timestep too
* small) until every node had a shunt; 1e15 Ohm moves no held current.
.option rshunt=1e15

* The tt/0.08 start is stage 3 of the core04 tt balance moved to lo 0 V. It
* is only a start, every held node is bracketed again.
*@ carrier  rf    0.2  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    low
*@ preset   tt/0.08  pa1=0.159659 pb1=0.137884 wa1=0.0351329 p1=0.0433 emf=0.019
*@ hold     pa1   xdut.p   xdut.ga  prebias
*@ hold     pb1   hi       xdut.gb  prebias
*@ hold     wa1   xdut.p   xdut.a1
*@ stage    p1    xdut.p
*@ follow   p1    v(xdut.p)
*@ mean     iout_ua  i(vhi)  1e6

.tran 22.2p 2.222u
.end
