* stagefit_ac.sp: one drawn stage driven at each port by 1 V AC, 900 MHz
* ---------------------------------------------------------------------------
* stagefit_ac.sp          pumping-node capacitances and port admittances
* ---------------------------------------------------------------------------

.include ../build/layout/stage_drawn.spice

* cherect.modelbench sets the rails and holds to a balance of stagefit.sp.
.param lo_v = 0     hi_v = 0.1
.param pa1  = 0.17  pb1  = 0.15  wa1 = 0.035  p1 = 0.07

vac   rf    0    dc 0 ac 1
xdut  rf    lo   hi  0  stage_drawn
vlo   lo    0    dc {lo_v} ac 0
vhi   hi    0    dc {hi_v} ac 0

* pre-bias and pumping node held at their DC balance, with the same
* resistors and choke as in the transient search runs
vpa   xdut.p  pa_n  {pa1}
rpa   pa_n    xdut.ga  25k
vpb   hi      pb_n  {pb1}
rpb   pb_n    xdut.gb  25k
vwa   xdut.p  wa_n  {wa1}
rwa   wa_n    xdut.a1  25k
vp    p_n     0     {p1}
rp    p_n     p_m   10k
lp    p_m     xdut.p   100u

* rf driven: C and Cp, then the first column of the port admittances
* (rf, lo, hi), one port driven at a time with the others at AC ground
.control
ac lin 1 900meg 900meg
let i_re = real(-i(vac))
let i_im = imag(-i(vac))
let p_re = real(v(xdut.p))
let p_im = imag(v(xdut.p))
print i_re i_im p_re p_im
let y_rf_rf_re = real(-i(vac))
let y_rf_rf_im = imag(-i(vac))
let y_lo_rf_re = real(-i(vlo))
let y_lo_rf_im = imag(-i(vlo))
let y_hi_rf_re = real(-i(vhi))
let y_hi_rf_im = imag(-i(vhi))
print y_rf_rf_re y_rf_rf_im y_lo_rf_re y_lo_rf_im y_hi_rf_re y_hi_rf_im

alter @vac[acmag] = 0
alter @vlo[acmag] = 1
ac lin 1 900meg 900meg
let y_rf_lo_re = real(-i(vac))
let y_rf_lo_im = imag(-i(vac))
let y_lo_lo_re = real(-i(vlo))
let y_lo_lo_im = imag(-i(vlo))
let y_hi_lo_re = real(-i(vhi))
let y_hi_lo_im = imag(-i(vhi))
print y_rf_lo_re y_rf_lo_im y_lo_lo_re y_lo_lo_im y_hi_lo_re y_hi_lo_im

alter @vlo[acmag] = 0
alter @vhi[acmag] = 1
ac lin 1 900meg 900meg
let y_rf_hi_re = real(-i(vac))
let y_rf_hi_im = imag(-i(vac))
let y_lo_hi_re = real(-i(vlo))
let y_lo_hi_im = imag(-i(vlo))
let y_hi_hi_re = real(-i(vhi))
let y_hi_hi_im = imag(-i(vhi))
print y_rf_hi_re y_rf_hi_im y_lo_hi_re y_lo_hi_im y_hi_hi_re y_hi_hi_im
.endc

.end
