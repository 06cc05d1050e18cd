* stagefit.sp: first stage of the chain, lo on vss, hi beside stages 2 to 4
* ---------------------------------------------------------------------------
* stagefit.sp             first drawn stage for the fit of the model
* ---------------------------------------------------------------------------

.include ../build/layout/stage_drawn.spice
.include rfsource.spice

* lo_v, hi_v, above_c and above_k are set by cherect.modelbench for each point
* of the fit (lo at 0 V). Its start values come from the presets named
* CORNER/SPAN, with SPAN = hi - lo.
.param emf   = 50m
.param lo_v  = 0
.param hi_v  = 0.1
.param above_c = 775f
.param above_k = 0.307
.param pa1   = 0.17  pb1 = 0.15  wa1 = 0.035
.param p1    = 0.065

* source, stage, held lo
* cin is a quarter of the drawn chain's 1058 fF, one stage of four
xsrc  rfsrc 0    rfsource emf={emf} cin=264.5f
vpin  rfsrc rf   0
xdut  rf    lo   hi  0  stage_drawn
vlo   lo    0    {lo_v}

* hi held through a damped choke, beside the rest of the chain: stages 2
* to 4 seen from n1, from their port admittances at 900 MHz (above_c) and the
* share of the carrier that they leave on n1 when open (above_k); renv keeps
* the capacitor off the ideal source, which stalled a run at its first step
vhi   hi_dc 0    {hi_v}
lhi   hi_dc hi   100u
rhi   hi_dc hi   10k
cenv  hi    env  {above_c}
renv  env   env_e  1
eenv  env_e 0    rf 0 {above_k}

* steady state of the pumping node and the pre-bias
.ic v(xdut.p)={p1} v(xdut.ga)={p1-pa1} v(xdut.gb)={hi_v-pb1}
.ic v(xdut.a1)={p1-wa1} v(xdut.k)={hi_v}

* A search run of the drawn stage stalled at its first step (timestep too
* small) until every node had a shunt; 1e15 Ohm moves no held current.
.option rshunt=1e15

*@ carrier  rf    0.2  900meg
*@ emf      emf   50
*@ pin      vpin
*@ worse    low
*@ preset   tt/0.1   pa1=0.164495 pb1=0.138818 wa1=0.0438779 p1=0.0699947 emf=0.0133923
*@ hold     pa1   xdut.p   xdut.ga  prebias
*@ hold     pb1   hi       xdut.gb  prebias
*@ hold     wa1   xdut.p   xdut.a1
*@ stage    p1    xdut.p
*@ follow   p1    v(xdut.p)
*@ mean     iout_ua  i(vhi)  1e6

.tran 22.2p 2.222u
.end
