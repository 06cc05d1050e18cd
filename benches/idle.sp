idle: detector and driver current from a 1.8 V rail, awake, RF off
* ---------------------------------------------------------------------------
* idle.sp                 detector and driver supply current
* ---------------------------------------------------------------------------

* rail ramped to vdd in 10 us, then held
vramp   ramp      0         pwl(0 0 10u {vdd})
rramp   ramp      vstore    100

* power-down held low, load rail open
vpd     pd        0         0
xdet    vstore    pd  pg  0  pgdet
xsw     vstore    pg  pd  vload  0  loadsw

.control
save v(vstore) v(pg) i(vramp)
* The step is capped at 50 ns because with a 0.5 us cap the run could stop on
* 'timestep too small' where the pg Schmitt snaps during the rail ramp.
tran 50n 200u 0 50n
write idle.raw
.endc

.end
