* ---------------------------------------------------------------------------
* rfsource.spice          50 Ohm carrier source and L-match, bench only
* ---------------------------------------------------------------------------

* High-pass L-match from 50 Ohm up to 45 kOhm at 900 MHz, loaded Q 30.
* The shunt inductor at rfin also resonates out the chain's own input
* capacitance, so it holds the whole susceptance at rfin and a DC path that
* keeps rfin at 0 V. Elements are ideal and lossless.
*
*   series C  1 / (w Q Rs)                      = 117.9 fF
*   shunt  L  1 / (w (Q / Rp + Cin w))          with Cin at typical
*
* cin is the input capacitance of the drawn chain at 200 mV into 0.4 V, tt,
* extracted: 1058 fF (and about 35 kOhm), from the fundamentals of the
* voltage and current at rfin in a held run of core04 at the schematic's tt
* balance. The benches of the schematic chain (prebias) pass the 775 fF
* found earlier for that chain.

.subckt rfsource rfin vss emf=10m freq=900meg cin=1058f
.param rs     = 50
.param rp     = 45k
.param q      = 'sqrt(rp / rs - 1)'
.param omega  = '2 * 3.14159265358979 * freq'
.param cmatch = '1 / (omega * q * rs)'
.param lmatch = '1 / (omega * (q / rp + omega * cin))'
vemf   emf   vss  sin(0 {emf} {freq})
rsrc   emf   mid  {rs}
cmatch mid   rfin {cmatch}
lmatch rfin  vss  {lmatch}
.ends rfsource

* The same source with its carrier stopped at a zero crossing at time stop,
* the source impedance and match left in place.
.subckt rfburst rfin vss emf=10m freq=900meg cin=1058f stop=1u
.param rs     = 50
.param rp     = 45k
.param q      = 'sqrt(rp / rs - 1)'
.param omega  = '2 * 3.14159265358979 * freq'
.param cmatch = '1 / (omega * q * rs)'
.param lmatch = '1 / (omega * (q / rp + omega * cin))'
bemf   emf   vss  v = {emf} * sin({omega} * time) * u({stop} - time)
rsrc   emf   mid  {rs}
cmatch mid   rfin {cmatch}
lmatch rfin  vss  {lmatch}
.ends rfburst
