* ---------------------------------------------------------------------------
* mult.spice              four-stage Villard multiplier
* ---------------------------------------------------------------------------

.subckt mult rfin vout vss
x1 rfin vss n1   vss stage
x2 rfin n1  n2   vss stage
x3 rfin n2  n3   vss stage
x4 rfin n3  vout vss stage
.ends mult
