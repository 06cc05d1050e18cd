charge: rail charged from a current source, one clean wake onto the tag load
* ---------------------------------------------------------------------------
* charge.sp               wake-up on a slowly charged storage rail
* ---------------------------------------------------------------------------

* power-down low through its resistor
rpd     pd        0         10k

* storage rail, 2 uA into 30 pF from 0.7 V
icharge 0         vstore    2u
xcstore vstore    0         cap_cmim w=70.7u l=70.7u m=4
xdet    vstore    pd  pg  0  pgdet
xsw     vstore    pg  pd  vload  0  loadsw
rtag    vload     0         1meg
ctag    vload     0         2p

* rail ramp up at 0.1 V/us and down at 10 mV/us, for the falling threshold
vslow   slow_src  0         pwl(0 0 17u 1.7 20u 1.7 120u 0.7)
rslow   slow_src  slow      100
xslow_detector  slow  pd  slow_pg  0  pgdet
xslow_switch    slow  slow_pg  pd  slow_load  0  loadsw
rslow_tag       slow_load  0  1meg
cslow_tag       slow_load  0  2p

.ic v(vstore)=0.7 v(vload)=0

* awake, pg-low state at the 0.7 V start, which ss_cold cannot reach by
* gmin or source stepping (as in lowrail.spice)
.nodeset v(xdet.pdn)=0.7  v(xdet.ipm)=0.7  v(xdet.pdi)=0
.nodeset v(xdet.h)=0.7    v(xdet.x)=0.1    v(xdet.y)=0.7  v(xdet.yb)=0.7
.nodeset v(xdet.pn)=0     v(pg)=0
.nodeset v(xsw.pdn)=0.7   v(xsw.gate)=0.7  v(xsw.mid)=0

.control
save v(vstore) v(pg) v(vload) v(slow) v(slow_pg)
tran 10n 120u 0 10n
write charge.raw
.endc

.end
