pgnoise: detector noise at its rising threshold, referred to the rail
* ---------------------------------------------------------------------------
* pgnoise.sp              power-good threshold noise
* ---------------------------------------------------------------------------

* ideal rail, the noise input
vrail   vstore    0         dc 1.3 ac 1

* power-down held low, switch and tag load as in pgth
vpd     pd        0         0
xdet    vstore    pd  pg  0  pgdet
xsw     vstore    pg  pd  vload  0  loadsw
rtag    vload     0         1meg
ctag    vload     0         2p

.nodeset v(pg)=0  v(xdet.yb)=1.3  v(xsw.gate)=1.3

.control

* rising threshold, DC
dc vrail 0.9 2.0 0.1m
let half = v(pg) - 0.5 * v(vstore)
meas dc vtrip_v find v(vstore) when half=0 rise=1
set trip = "$&vtrip_v"

* Operating point just below the threshold, with pg low and the comparator
* output y inside its linear range. Between the falling and rising
* thresholds the circuit has two states, and an operating point can land
* on the pg-high one whatever the nodesets, so each offset is tried in turn.
set offset = 0
foreach delta 0.2e-3 0.5e-3 1e-3 1.5e-3 2e-3 3e-3
  if $offset = 0
    let rail = $trip - $delta
    alter vrail dc = rail
    op
    let low = v(pg) lt 0.1 * v(vstore)
    let linear = (v(xdet.y) gt 0.25 * v(vstore)) and (v(xdet.y) lt 0.75 * v(vstore))
    if low and linear
      set offset = $delta
      let y = v(xdet.y)
      set y_at = "$&y"
    end
  end
end
let offset_mv = $offset * 1e3
echo "offset_mv = $&offset_mv"
let y_v = $y_at
echo "y_v = $&y_v"
let rail = $trip - $offset
alter vrail dc = rail

* gain from the rail to y at 1 Hz
ac dec 10 1 1g
let transfer = mag(v(xdet.y) / v(vstore))
let gain = transfer[0]
echo "gain = $&gain"
set gain_at = "$&gain"

* noise at y, 1 Hz to 1 GHz
noise v(xdet.y) vrail dec 20 1 1g 1
let y_noise_mv = onoise_total * 1e3
let rail_noise_mv = onoise_total / $gain_at * 1e3
echo "y_noise_mv = $&y_noise_mv"
echo "rail_noise_mv = $&rail_noise_mv"
* ASCII, because ngspice lists some flicker sources twice in this plot
set filetype=ascii
write pgnoise_total.raw
setplot previous
write pgnoise_spectrum.raw onoise_spectrum
.endc

.end
