* leak: rail current with power-down asserted, 1.8 V rail, RF off
* ---------------------------------------------------------------------------
* leak.sp                 power-down leakage of the whole macro
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/pgdet.spice
.include ../build/xschem/loadsw.spice
.include ../spice/mult.spice
.include ../spice/cherect.spice
.include rfsource.spice

.param vdd=1.8
.param tramp=2u tstop=40u

* ---------------------------------------------------------------------------
* Product
* ---------------------------------------------------------------------------

* rail through 100 Ohm, ramped so that no latch starts metastable
vrail  vsupply 0   pwl(0 0 {tramp} {vdd})
rrail  vsupply vstore 100

* pd asserted from the rail through 10 kOhm
rpd    vstore pd 10k

* RF off: the source's EMF is zero
xsrc   rfin 0 rfsource emf=0

xdut   rfin vstore vload pg pd 0 cherect

rload  vload 0 1meg
cload  vload 0 2p

* ---------------------------------------------------------------------------
* Copy from the blocks, with ammeters
* ---------------------------------------------------------------------------

* The same macro again, wired as in cherect.spice but with a 0 V source in
* each block's rail pin, so that the product's own current stays untouched.
vcopy   csupply 0   pwl(0 0 {tramp} {vdd})
rcopy   csupply cstore 100

vpdm    cstore  cpdm 0
rpdcopy cpdm    cpd  10k

xcsrc   crfin 0 rfsource emf=0

vmult   cstore  cmult 0
xmult   crfin   cmult 0 mult
vcap    cstore  ccap 0
xcstore ccap    0 cap_cmim w=70.7u l=70.7u m=4
vclamp  cstore  cclamp 0
xclamp  cclamp  0 clamp
vdet    cstore  cdet 0
xpgdet  cdet    cpd cpg 0 pgdet
xloadsw cdet    cpg cpd cvload 0 loadsw

rcload  cvload 0 1meg
ccload  cvload 0 2p

.save i(vrail) v(vstore) v(pg) i(vmult) i(vcap) i(vclamp) i(vdet) i(vpdm)
.tran 10n {tstop}

.control
run
write leak.raw i(vrail) v(vstore) v(pg) i(vmult) i(vcap) i(vclamp) i(vdet) i(vpdm)
.endc
.end
