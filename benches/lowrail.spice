* ---------------------------------------------------------------------------
* lowrail.spice           detector and switch state below threshold
* ---------------------------------------------------------------------------

* At a 0.4 or 0.7 V rail at ss_cold every HV device of the detector and the
* driver sits deep in weak inversion, and the latches there leave Newton no
* path to a solution: gmin and source stepping both fail and ngspice drops
* into a transient start that ignores every .ic. These guesses put the
* awake, pd-low, pg-low state in reach. The including deck sets lowrail to
* its rail, instantiates the macro as xdut and names its pg net pg.

* pd input and its buffers
.nodeset v(xdut.xpgdet.pdn)={lowrail}  v(xdut.xpgdet.ipm)={lowrail}
.nodeset v(xdut.xpgdet.pdi)=0

* threshold, comparator and pg Schmitt
.nodeset v(xdut.xpgdet.h)={lowrail}    v(xdut.xpgdet.x)=0.1
.nodeset v(xdut.xpgdet.y)={lowrail}    v(xdut.xpgdet.yb)={lowrail}
.nodeset v(xdut.xpgdet.pn)=0           v(pg)=0

* switch driver
.nodeset v(xdut.xloadsw.pdn)={lowrail} v(xdut.xloadsw.gate)={lowrail}
.nodeset v(xdut.xloadsw.mid)=0
