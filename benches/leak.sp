* leak: rail current with power-down asserted, 1.8 V rail, RF off
* ---------------------------------------------------------------------------
* leak.sp                 power-down leakage of the whole macro
* ---------------------------------------------------------------------------

.include ../build/xschem/stage.spice
.include ../build/xschem/clamp.spice
.include ../build/xschem/pgdet.spice
.include ../build/xschem/loadsw.spice
.include ../spice/cherect.spice
.include rfsource.spice

.param vdd=1.8
.param tramp=2u tstop=40u

* rail through 100 Ohm, ramped so that no latch starts metastable
vrail  vsupply 0   pwl(0 0 {tramp} {vdd})
rrail  vsupply vstore 100

* pd asserted from the rail through 10 kOhm
rpd    vstore pd 10k

* RF off: the source's EMF is zero
xsrc   rfin 0 rfsource emf=0

xdut   rfin vstore vload pg pd 0 cherect

* tag load
rload  vload 0 1meg
cload  vload 0 2p

.save i(vrail) v(vstore) v(vload) v(pg)
.tran 10n {tstop}

.control
run
write leak.raw i(vrail) v(vstore) v(vload) v(pg)
.endc
.end
