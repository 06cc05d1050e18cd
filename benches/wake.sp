wake: switch turn-on on a 1 V/us rail ramp, and early wake
* ---------------------------------------------------------------------------
* wake.sp                 wake delay and load rail during start-up
* ---------------------------------------------------------------------------

* power-down held low
vpd     pd        0         0

* slow ramp, 10 mV/us, for the rising threshold
vslow   slow_src  0         pwl(0 0 200u 2.0)
rslow   slow_src  slow      100
xslow_detector  slow  pd  slow_pg  0  pgdet
xslow_switch    slow  slow_pg  pd  slow_load  0  loadsw
rslow_tag       slow_load  0  1meg
cslow_tag       slow_load  0  2p

* fast ramp, 0 to 3.0 V at 1 V/us
vfast   fast_src  0         pwl(0 0 3u 3.0)
rfast   fast_src  fast      100
xfast_detector  fast  pd  fast_pg  0  pgdet
xfast_switch    fast  fast_pg  pd  fast_load  0  loadsw
rfast_tag       fast_load  0  1meg
cfast_tag       fast_load  0  2p

* rails held at 0.4 and 0.7 V, for the switch leakage below threshold
vhold04 hold04_src 0        pwl(0 0 1u 0.4)
rhold04 hold04_src hold04   100
xhold04_detector  hold04  pd  hold04_pg  0  pgdet
xhold04_switch    hold04  hold04_pg  pd  hold04_load  0  loadsw
rhold04_tag       hold04_load  0  1meg
chold04_tag       hold04_load  0  2p

vhold07 hold07_src 0        pwl(0 0 1u 0.7)
rhold07 hold07_src hold07   100
xhold07_detector  hold07  pd  hold07_pg  0  pgdet
xhold07_switch    hold07  hold07_pg  pd  hold07_load  0  loadsw
rhold07_tag       hold07_load  0  1meg
chold07_tag       hold07_load  0  2p

.control
save v(slow) v(slow_pg) v(slow_load) v(fast) v(xfast_switch.gate) v(fast_load) v(hold04_load) v(hold07_load)
tran 10n 200u 0 20n
write wake.raw
.endc

.end
