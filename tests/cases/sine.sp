known sines for the measurement tests
* ---------------------------------------------------------------------------
* sine.sp                 writes sine.raw, the tests' own raw case
* ---------------------------------------------------------------------------

* The tests run it with "ngspice -b sine.sp" in a folder of their own. The
* test answers are the source values below, so a change here must be made in
* test_measure.py too.

* held rail: 0.6 uA mean into 0.4 V, 2 uA of carrier ripple
vrail   vstore 0 dc 0.4
irf     0 vstore sin(0.6u 2u 900meg)

* pin: 200 mV fundamental on 100 mV of DC, with 50 mV of second harmonic
bpin    rfin 0 v = 0.1 + 0.2*sin(2*pi*900e6*time) + 0.05*sin(2*pi*1.8e9*time)
rpin    rfin 0 50

* pin levelled 5% low
vlow    rflow 0 sin(0 0.19 900meg)
rlow    rflow 0 50

* pre-bias node: -120 mV falling by 40 uV/ns, with 5 mV of ripple
bpre    pre 0 v = -0.12 - 4e4*time + 0.005*sin(2*pi*900e6*time)
rpre    pre 0 1meg

.options method=gear reltol=1e-4
.tran 20p 24.4444n 0 20p

.control
set filetype=binary
run
write sine.raw i(vrail) v(rfin) v(rflow) v(pre)
.endc
.end
