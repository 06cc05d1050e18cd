* ---------------------------------------------------------------------------
* mult_diode.spice        diode-gated reference multiplier
* ---------------------------------------------------------------------------

.subckt mult_diode rfin vout vss
x1 rfin vss n1   vss stage_diode
x2 rfin n1  n2   vss stage_diode
x3 rfin n2  n3   vss stage_diode
x4 rfin n3  vout vss stage_diode
.ends mult_diode
