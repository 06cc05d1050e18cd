powerdown: pd from an inverter on vload, the switch opens and the macro restarts
* ---------------------------------------------------------------------------
* powerdown.sp            power-down driven from the load rail
* ---------------------------------------------------------------------------

* Two copies of the macro, each on its own 30 pF rail charged with 2 uA from
* 0.7 V as in charge. The tag in the first copy loses its sleep request in
* its power-on reset, the tag in the second (held_) keeps it through the dip.

* ---------------------------------------------------------------------------
* Tag cleared by its reset
* ---------------------------------------------------------------------------

icharge         0          vstore     2u
xcstore         vstore     0          cap_cmim w=70.7u l=70.7u m=4

* detector and switch each behind an ammeter
vdet_meter      vstore     det_rail   0
vsw_meter       vstore     sw_rail    0
xdet            det_rail   pd  pg  0  pgdet
xsw             sw_rail    pg  pd  vload  0  loadsw
rtag            vload      0          1meg
ctag            vload      0          2p

* tag output inverter on vload, logic sizes
xinvp           pd         sleepb     vload      vload  sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xinvn           pd         sleepb     0          0      sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* Tag logic, behavioural: the sleep request is set at 30 us and cleared once
* vload falls below 0.9 V, under the 1.0 V least load rail of the function
* row, where the tag's power-on reset is taken to act. The reset node
* charges in about 10 ns and then holds, so the request stays cleared.
breset          0          reset      i = (time > 30u && v(vload) < 0.9) ? 1e-4 * (1.1 - v(reset)) : 0
creset          reset      0          1p
rreset          reset      0          1e12
bsleep          sleepb     0          v = (time < 30u || v(reset) > 0.5) ? v(vload) : 0

* ---------------------------------------------------------------------------
* Tag that holds its sleep request
* ---------------------------------------------------------------------------

iheld_charge    0          held_vstore  2u
xheld_cstore    held_vstore  0        cap_cmim w=70.7u l=70.7u m=4

vheld_det_meter held_vstore  held_det_rail  0
vheld_sw_meter  held_vstore  held_sw_rail   0
xheld_det       held_det_rail  held_pd  held_pg  0  pgdet
xheld_sw        held_sw_rail   held_pg  held_pd  held_vload  0  loadsw
rheld_tag       held_vload 0          1meg
cheld_tag       held_vload 0          2p

xheld_invp      held_pd    held_sleepb  held_vload  held_vload  sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xheld_invn      held_pd    held_sleepb  0           0           sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
bheld_sleep     held_sleepb  0        v = time < 30u ? v(held_vload) : 0

* ---------------------------------------------------------------------------
* Start
* ---------------------------------------------------------------------------

.ic v(vstore)=0.7 v(vload)=0 v(held_vstore)=0.7 v(held_vload)=0

* awake, pg-low state at the 0.7 V start, as in charge
.nodeset v(xdet.pdn)=0.7  v(xdet.ipm)=0.7  v(xdet.pdi)=0
.nodeset v(xdet.h)=0.7    v(xdet.x)=0.1    v(xdet.y)=0.7  v(xdet.yb)=0.7
.nodeset v(xdet.pn)=0     v(pg)=0
.nodeset v(xsw.pdn)=0.7   v(xsw.gate)=0.7  v(xsw.mid)=0
.nodeset v(xheld_det.pdn)=0.7  v(xheld_det.ipm)=0.7  v(xheld_det.pdi)=0
.nodeset v(xheld_det.h)=0.7    v(xheld_det.x)=0.1    v(xheld_det.y)=0.7  v(xheld_det.yb)=0.7
.nodeset v(xheld_det.pn)=0     v(held_pg)=0
.nodeset v(xheld_sw.pdn)=0.7   v(xheld_sw.gate)=0.7  v(xheld_sw.mid)=0

.control
save v(vstore) v(pg) v(vload) v(pd) v(xdet.pdn) i(vdet_meter) i(vsw_meter)
save v(held_vstore) v(held_pg) v(held_vload) v(held_pd) v(xheld_det.pdn) i(vheld_det_meter) i(vheld_sw_meter)
* The step is capped at 1 ns because with 10 ns and with 2 ns caps the run
* at tt stopped on 'timestep too small' where the pd Schmitt snaps against
* the pull-down.
tran 1n 60u 0 1n
write powerdown.raw
.endc

.end
