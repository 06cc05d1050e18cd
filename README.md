# cherect

cherect is an RF-to-DC harvesting macro in IHP SG13G2 for a passive UHF
sensor tag. It turns a 900 MHz carrier of 200 to 600 mV amplitude at its
input pin into a stored rail, and it tells the tag when it may wake. A
four-stage Villard multiplier of LV PMOS rectifiers, each gate held below
its cathode by its own negative pre-bias, charges a 30 pF storage
capacitor. A diode-stack clamp limits the rail, and a power-good detector
closes a load switch onto the tag once the rail is high enough.

## 1. Block diagram

```
   bench only (off-chip)                 cherect macro
 50 Ohm - L-match (Q 30) -+- rfin -> mult -+- vstore -----------------------+----------+
                          |     (4 stages) |                                |          |
                         vss               +- Cstore 30 pF (cap_cmim)       |          |
                                           +- clamp (HV NMOS diode stack)   |          |
                                           +- pgdet -- pg ------------------+> loadsw -+-> vload (tag)
                                           |     ^ pd                       |    ^ pd
                                           +-----+--------------------------+----+
```

## 2. Pins

The macro has the following pins. Every logic level is referred to vstore.

| Pin    | Direction | Function |
|--------|-----------|----------|
| rfin   | input     | RF input after the external match |
| vss    | ground    | RF return and substrate |
| vstore | inout     | Stored rail: multiplier output, Cstore, clamp and detector supply |
| vload  | output    | Switched rail to the tag |
| pg     | output    | Power good, high when the tag may wake |
| pd     | input     | Power-down, active high, with a weak internal pull-down |

pd is a level. It must come from a source that stays powered while it is
high (an always-on part of the tag supplied from vstore). A pd driven only
from vload releases itself as vload decays, and the macro then restarts
once.

## 3. Design

Each of the eight rectifiers is an LV PMOS (128u/0.2u) in its own n-well,
with the well tied to its cathode, and each stage is pumped through a 2.4 pF
MIM capacitor. A rectifier's gate is held below its cathode by a 0.6 pF MIM
capacitor, which a diode-connected PMOS charges through a 2 MOhm poly
resistor on the negative half cycles of the stage's own pumping node. The
capacitor returns to the rectifier's own cathode, so the pre-bias does not
grow with the height of the stage. A short-channel bleeder and a peak
limiter hold the pre-bias between 0.04 and 0.08 V at a 3.0 V rail and 600 mV. The clamp
is a stack of three diode-connected HV NMOS. The power-good detector
compares a PMOS diode against a sink of long NMOS segments, switches a
second diode in once pg is high for the hysteresis, and drives pg through a
Schmitt trigger. The load switch is a 100 um HV PMOS driven by a NAND of pg
and the inverted pd.

The schematics carry estimated wire loads and the n-well to substrate
junction of every rectifier well as cap_cpara, because neither the PSP model
nor Magic's extraction of this PDK contains that junction.

The benches hold the pin amplitude to 0.5 % by levelling the source EMF in
short runs. The pre-bias capacitors settle over about a millisecond, so the
held-rail benches search their steady state in short runs with each
pre-bias held behind 100 kOhm, and preset them there for the final run. At
200 mV that balance is too flat for the search to resolve (see the design
failure notes), and the pre-bias then stays near its preset of 0.128 V.

## 4. Results

The figures below come from `make test` run by `.ci/run` in a clean clone
of commit a55515a with an empty HOME, on the schematic at every corner (tt
at 27 C; ss_cold, ss with slow passives at 0 C; ff_hot, ff with fast
passives at 70 C). No figure comes from an extracted layout or from the
model, since neither exists yet. At ss_cold the chain cannot charge the rail
from its 0.7 V preset in the whole-circuit run; the rail falls to 0.03 V and
pg never rises.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|-----|-------|----|---------|--------|--------|
| rail_current (rail04.iout_ua, uA) | at least 0.4 | 0.192 | -0.020 | 1.004 | missed |
| clamp_hold (rail30.clamp_excess_na, nA) | at least 0 | 18662 | 9648 | 30819 | met |
| prebias_gain (prebias.gain) | at least 1.3 | 23.1 | | | met |
| pg_threshold (pgth.vrise_v, V) | 1.0 to 1.6 | 1.353 | 1.558 | 1.065 | met |
| pg_threshold_mismatch (30 samples, V) | 1.0 to 1.6 | 1.339 to 1.364 | 1.544 to 1.569 | 1.049 to 1.078 | met |
| wake_time (wake.ton_us, us) | at most 1 | 0.117 | 0.064 | 0.222 | met |
| startup_no_early_wake (wake.early_v, V) | at most 0.1 | 0.013 | 0.013 | 0.013 | met |
| idle_current (idle.i_na, nA) | at most 200 | 197.3 | | | met |
| model_agreement (%) | at most 15 | | | | not built |
| function_typical, function (whole.vload_v, V) | 1.0 to 3.0 | 1.631 | 0.0001 | 2.129 | met at tt, missed at ss_cold |
| rail_current_1v, stretch (rail10.iout_ua, uA) | at least 1.0 | | 0.297 | | missed |
| powerdown_leakage, stretch (leak.i_na at 70 C, nA) | at most 20 | 1151 | 917 | 1804 | missed |

The project's own rows hold these figures.

| Row | Limit | tt | ss_cold | ff_hot |
|-----|-------|----|---------|--------|
| prebias_limit_low (rail04.prebias_max_v, V) | at most 0.2 | 0.128 | 0.136 | 0.093 |
| prebias_limit_high (rail30.prebias_max_v, V) | at most 0.2 | 0.050 | 0.038 | 0.077 |
| lv_stress (rail30.lv_stress_v, V) | at most 1.5 | 0.970 | 0.971 | 0.968 |
| mult_delivers_30 (rail30.mult_na, nA) | at least 0 | -197 | -141 | -269 |
| pg_fall (pgth.vfall_v, V) | at least 0.9 | 1.252 | 1.460 | 0.946 |
| pg_fall_mismatch (30 samples, lowest, V) | at least 0.9 | | | 0.924 |
| low_rail_off_04, low_rail_off_07 (nA) | at most 100 | 0.004 | 0.001 | 0.34 |
| one_wake (whole.pg_edges) | exactly 1 | 1 | 0 | 1 |
| hold_margin (whole.hold_margin_v, V) | at least 0 | 0.043 | none | 0.086 |
| one_wake_charge (charge.pg_edges) | exactly 1 | 1 | 1 | 1 |
| hold_margin_charge (charge.hold_margin_v, V) | at least 0 | 0.033 | 0.024 | 0.054 |

The levelled pin amplitude (vpin_mv) is within 0.5 % of 200, 400 or 600 mV
in every run above. The L-match is tuned at tt, so the available source
power that reaches it (pav_dbm) ranges from -30.8 dBm (rail04, tt) to
-5.1 dBm (rail30, ff_hot). Every unmet row and every part not built yet is
listed in `signoff/pending`, which CI prints, and the design failures met
on the way are described in `doc/design_failures.rst`.

The slowest bench is whole, which took about 16 minutes at one corner in
that CI run (three corners in parallel on 8 cores), followed by the
held-rail benches at 5 to 10 minutes a corner. The whole of `.ci/run` took
33 minutes, above the 30 minutes aimed at.


## 5. Use

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in `requirements.txt`,
and the sign-off command `signoff`, which is a required tool of this
project. The main commands are these.

| Command     | What it does |
|-------------|--------------|
| `make`      | Netlists the leaf schematics from xschem into `build/xschem/` |
| `make demo` | Runs the main bench (rail04) at the typical corner and prints its figures |
| `make test` | Runs pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## 6. Repository

| Path       | Contents |
|------------|----------|
| `xschem/`  | Leaf schematics: stage, stage_diode, clamp, pgdet (typed out by `pgdet.py`, `make schematics`), loadsw |
| `spice/`   | Hand-written levels above them: mult, mult_diode, cherect |
| `benches/` | One ngspice deck per bench, and the shared RF source |
| `cherect/` | Measurement code, the levelled-run driver and bench scripts |
| `tests/`   | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/`     | Design review table and design failure notes |
| `runs/`    | Recorded block-bench results with the commands that made them |
