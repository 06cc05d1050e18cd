* ---------------------------------------------------------------------------
* cherect.spice           harvester macro top level
* ---------------------------------------------------------------------------

.subckt cherect rfin vstore vload pg pd vss
xmult   rfin vstore vss mult

* storage, 4 x 5,000 um2 of MIM, bottom plate on vss
xcstore vstore vss cap_cmim w=70.7u l=70.7u m=4

xclamp  vstore vss clamp
xpgdet  vstore pd pg vss pgdet
xloadsw vstore pg pd vload vss loadsw
.ends cherect
