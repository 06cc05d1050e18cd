* dropout.sp: carrier stopped after 600 mV, rail 10 us later, ff_hot
* ---------------------------------------------------------------------------
* dropout.sp              rail after the carrier stops, ff_hot
* ---------------------------------------------------------------------------

* The corner (ff, 70 C, bcs passives) comes from a header put ahead of
* this deck, as runs/dropout.txt shows.
.option method=gear reltol=1e-4

.include ../build/xschem/stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/pgdet.spice
.include ../build/xschem/loadsw.spice
.include ../spice/mult.spice
.include ../benches/rfsource.spice

.param emf  = 300m
.param stop = 2.0u
.param rail = 2.3
.param dp   = 0
.param vpa  = 0.07
.param vpb  = 0.07

* macro from its blocks as in cherect.spice, 0 V ammeter at the multiplier
xsrc    rfin  0 rfburst emf={emf} stop={stop} cin=775f
xmult   rfin  vmult 0 mult
vmult   vmult vstore 0
xcstore vstore 0 cap_cmim w=70.7u l=70.7u m=4
xclamp  vstore 0 clamp
xpgdet  vstore pd pg 0 pgdet
xloadsw vstore pg pd vload 0 loadsw

* awake, tag load
vpd   pdrive 0  0
rpd   pdrive pd 10k
rtag  vload 0   1meg
ctag  vload 0   2p

* presets near the 600 mV steady state
.ic v(vstore)={rail} v(vload)={rail} v(pg)={rail}
.ic v(xmult.n1)={rail/4} v(xmult.n2)={rail/2} v(xmult.n3)={3*rail/4}
.ic v(xmult.x1.p)={rail/8+dp}   v(xmult.x2.p)={3*rail/8+dp}
.ic v(xmult.x3.p)={5*rail/8+dp} v(xmult.x4.p)={7*rail/8+dp}
.ic v(xmult.x1.ga)={rail/8+dp-vpa}   v(xmult.x2.ga)={3*rail/8+dp-vpa}
.ic v(xmult.x3.ga)={5*rail/8+dp-vpa} v(xmult.x4.ga)={7*rail/8+dp-vpa}
.ic v(xmult.x1.gb)={rail/4-vpb}   v(xmult.x2.gb)={rail/2-vpb}
.ic v(xmult.x3.gb)={3*rail/4-vpb} v(xmult.x4.gb)={rail-vpb}

.save v(rfin) v(vstore) v(vload) v(pg) i(vmult)
.save v(xmult.x2.p) v(xmult.x2.ga) v(xmult.n2) v(xmult.x2.gb) v(xmult.n1)
.save v(xmult.x4.p) v(xmult.x4.ga) v(xmult.x4.gb)
.tran 22.2p 12u 0 22.2p

.control
run
meas tran vpin    pp v(rfin)   from=1.9u  to=2.0u
meas tran vstop   avg v(vstore) from=1.95u to=2.0u
meas tran vlater  avg v(vstore) from=11.95u to=12.0u
meas tran imult   avg i(vmult)  from=2.0u  to=12.0u
meas tran imult_on avg i(vmult) from=1.9u  to=2.0u
let pa = v(xmult.x2.p)-v(xmult.x2.ga)
let pb = v(xmult.n2)-v(xmult.x2.gb)
meas tran prebias_a avg pa from=1.95u to=2.0u
meas tran prebias_b avg pb from=1.95u to=2.0u
meas tran prebias_a_late avg pa from=11.95u to=12.0u
meas tran prebias_b_late avg pb from=11.95u to=12.0u
.endc
.end
