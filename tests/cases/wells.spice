* ---------------------------------------------------------------------------
* wells.spice             port order of the test layout wells.tcl
* ---------------------------------------------------------------------------

.subckt wells vss top
XM1 d g s b sg13_lv_pmos w=8u l=0.2u ng=1 m=1
XC1 top c2 cap_cmim w=10e-6 l=10e-6 m=1
.ends
