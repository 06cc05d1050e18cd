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
| pd     | input     | Power-down, active high. An internal pull-down, active while awake, holds a floating pd low from power-up; a pd once driven high stays asleep until it is driven low |

pd is a level. It must come from a source that stays powered while it is
high (an always-on part of the tag supplied from vstore). A pd driven only
from vload releases itself as vload decays, and the macro then restarts
once.

## 3. Design

Each of the eight rectifiers is an LV PMOS (128u/0.2u) in its own n-well,
with the well tied to its cathode, and each stage is pumped through a 2.4 pF
MIM capacitor. A rectifier's gate is held below its cathode by a 0.6 pF MIM
capacitor. The charge is pumped by a ladder of diode-connected LV PMOS in
each stage: at the peaks of the pumping node M1's gate is emptied into M2's
gate, at the troughs M2's gate is emptied into a rung that rides on the
pumping node, and at the next peaks the rung is emptied into the stage's
top through a bypassed 2.2 MOhm poly resistor. Two small diode-connected
devices of the rectifier's own type (0.15u/1u) set the balance, about
0.18 V at 200 mV and a 0.4 V rail, and a clamp opens M2's gate once the
stage voltage is large. Because the ladder ends at the stage's top, the
charge of both limiters flows forwards across M2 or stays within the stage,
and no network takes current backwards across a rectifier at a 3.0 V rail.
The schematic is typed out by `xschem/stage.py`. The first circuit's
half-wave network and two other pre-bias sources are recorded in the design
failure notes (`runs/prebias_source.txt`, `runs/prebias_ladder.txt`).

The clamp is a stack of three diode-connected HV NMOS (1.6u/0.7u). The
power-good detector compares a PMOS diode against a sink of long NMOS
segments, switches a second diode in once pg is high for the hysteresis,
and drives pg through a Schmitt trigger. Its pd pull-down is gated by the
pd Schmitt, so it draws below 1 pA with pd at the rail, and a 6 x 6 um MIM
capacitor keeps a floating pd low while the rail ramps. The load switch is
a 100 um HV PMOS driven by a NAND of pg and the inverted pd.

The schematics carry estimated wire loads and the n-well to substrate
junction of every rectifier well as cap_cpara, because neither the PSP model
nor Magic's extraction of this PDK contains that junction.

## 4. Benches

The held-rail benches (rail04, rail30, rail10, prebias, dropout) are
command benches driven by `cherect/rail.py`. The pin amplitude is levelled
to 0.5 % by secant steps on the source EMF. Each pre-bias capacitor is then
held behind 100 kOhm in runs of 600 cycles (the held node settles within
about 80 ns) with abstol lowered to 10 fA, and the balance is the bracketed
zero of the hold's branch current. The three held nodes of a stage pull on
each other, so the search steps them together on a Jacobian fitted from
the runs so far and shared by the four identical stages. The bracket
must be no wider than 1 mV, the end that is worse for the bench's rows must
pass less than 10 pA, and a search with no sign change fails. The final run
of 2,000 carrier cycles starts each pre-bias at that end and averages over
the last 200. Every run fails on an operating-point fallback and on a
state at t = 0 away from its presets, and the deck benches' post scripts
fail on a fallback in their logs. At low rails the detector and switch
get .nodeset values (`benches/lowrail.spice`).

rail30 instantiates the product from `spice/cherect.spice` and prints the
held source's current into vstore (clamp_excess_na). The multiplier alone
(`benches/rail30_mult.sp`) runs beside its final run at the same EMF and
presets, for mult_na and the LV stress. rail04 and rail30 print the
rectifier's |Vth| from a DC run at the corner (vth_v) and the headroom of
the largest pre-bias to it. Rail benches with a pin ammeter print pin_uw,
the real power into rfin from the fundamentals of its voltage and current
with the numerical loss of the Gear formula taken off (within 0.9 % at 50
and 100 points a cycle, `runs/pin_steps.txt`), and rail04 and rail10 the
efficiency from it.

## 4.1 Results

The figures below come from `.ci/run` in a clean clone of commit f91d785
with an empty HOME (schematic at every corner: tt at 27 C; ss_cold, ss with
slow passives at 0 C; ff_hot, ff with fast passives at 70 C). No figure
comes from an extracted layout or from the model, since neither exists yet.
That run ended SIGNOFF OPEN. The held-rail benches give no figure, because
the coupled search over the ladder's twelve holds does not resolve in ten
runs (design failure notes 2.11 and 4.10); one stage of the ladder and
scratch chain runs are in `runs/prebias_ladder.txt`.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| rail_current, rail04.iout_ua (uA) | at least 0.4 | | | no balance, pending |
| clamp_hold, rail30.clamp_excess_na (nA) | at least 0 | | | no balance, pending |
| prebias_gain, prebias.gain | at least 1.3 | | | no balance, pending |
| pg_threshold, pgth.vrise_v (V) | 1.0 to 1.6 | 1.558 (least 1.065) | ss_cold | met |
| pg_threshold_mismatch, 30 samples (V) | 1.0 to 1.6 | 1.569 (least 1.049) | ss_cold | met |
| wake_time, wake.ton_us (us) | at most 1 | 0.228 | ff_hot | met |
| startup_no_early_wake, wake.early_v (V) | at most 0.1 | 0.013 | ss_cold | met |
| idle_current, idle.i_na (nA) | at most 200 | 197.3 | tt | met |
| model_agreement (%) | at most 15 | | | not built |
| function_typical, whole.vload_v (V) | 1.0 to 3.0 | 1.406 | tt | met |
| function, whole.vload_v (V) | 1.0 to 3.0 | 1.406 (greatest 1.556) | tt | met |
| one_wake, whole.pg_edges | exactly 1 | 1 | every corner | met |
| hold_margin, whole.hold_margin_v (V) | at least 0 | 0.032 | ss_cold | met |
| powerdown_leakage, stretch (nA) | at most 20 | 140.0 | ff_hot, 70 C | missed |
| rail_current_1v, stretch (uA) | at least 1 | | | no balance |
| pg_fall, pgth.vfall_v (V) | at least 0.9 | 0.947 | ff_hot | met |
| pg_fall_mismatch (V) | at least 0.9 | 0.924 | ff_hot | met |
| low_rail_off_04, low_rail_off_07 (nA) | at most 100 | 0.33, 0.34 | ff_hot | met |

Every unmet row, every part not built yet and each listed miss is in
`signoff/pending`, which CI prints. The whole of `.ci/run` took 33.4
minutes on 8 cores in that run (the spec check 25.3 minutes, the two fault
reruns 8.0 minutes), above the 25 minutes aimed at. Each held-rail bench
makes ten 400-cycle search runs before it fails, and whole took about 16
minutes at ss_cold, where pg rises only after 9.7 us, in a `signoff sim`
run beside other runs.

## 5. Use

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 or later, and the sign-off command
`signoff`, which is a required tool of this project. `make demo` and
`make test` install the Python packages of `requirements.txt` (numpy 2 and
pytest) themselves. The main commands are these.

| Command          | What it does |
|------------------|--------------|
| `make`           | Netlists the leaf schematics from xschem into `build/xschem/` |
| `make demo`      | Runs the main bench (rail04) at the typical corner, says what it runs, and prints its figures and the rail_current verdict |
| `make test`      | Runs pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make presets`   | Runs rail04 and rail30 from presets 50 mV below and above the balance at every corner into `runs/presets.txt` (not part of test) |
| `make crossings` | Runs the block benches at the crossings of the ranges into `runs/crossings.txt` (not part of test) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

## 6. Repository

| Path       | Contents |
|------------|----------|
| `xschem/`  | Leaf schematics: stage and pgdet (typed out by `stage.py` and `pgdet.py`, `make schematics`), stage_diode, clamp, loadsw |
| `spice/`   | Hand-written levels above them: mult, mult_diode, cherect |
| `benches/` | One ngspice deck per bench, and the shared RF source |
| `cherect/` | Measurement code, the levelled-run driver, bench scripts, demo, presets and crossings |
| `tests/`   | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/`     | Design review table and design failure notes |
| `runs/`    | Recorded block-bench, crossings and study results with the commands that made them |
