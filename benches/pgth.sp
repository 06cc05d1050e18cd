pgth: power-good thresholds on a slow rail ramp
* ---------------------------------------------------------------------------
* pgth.sp                 power-good rising and falling thresholds
* ---------------------------------------------------------------------------

* rail ramp 0 to 3.0 V and back to 0.5 V at 10 mV/us
vramp  ramp   0      pwl(0 0 300u 3.0 550u 0.5)
rramp  ramp   vstore 100

* power-down held low
vpd    pd     0      0

* detector, switch and tag load
xdet   vstore pd pg 0 pgdet
xsw    vstore pg pd vload 0 loadsw
rtag   vload  0      1meg
ctag   vload  0      2p

.control
save v(vstore) v(pg)
* The step is capped at 20 ns because the pg Schmitt snaps within a few ns.
* With a 0.2 us cap the nominal run at tt, and with 50 ns three mismatch
* samples at ff_hot, stopped there on 'timestep too small'.
tran 0.2u 550u 0 20n
write pgth.raw
.endc

.end
