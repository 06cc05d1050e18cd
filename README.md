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
from vload releases itself as vload decays. The macro then restarts once,
provided that the tag's reset clears its power-down request as vload
falls. A tag that keeps the request through the dip makes the macro cycle,
9 to 11 times in 30 us in the power-down bench (`runs/powerdown.txt`,
schematic).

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

## 3.1 Layout

The multiplier core (stage and the four-stage mult) is drawn in Magic by
`layout/mult.tcl` from the PDK's device generators. R1 is read in from the
PDK's KLayout PCell (`layout/rhigh.py`), because Magic's own rhigh lacks the
EXTBlock and nSD layers that LVS needs. A stage is 93.0 x 91.1 um. Its top
row holds the coupling and stage capacitors, the next row the four pre-bias
capacitors, then comes a channel of Metal3 tracks, one per net, and the
devices sit above a substrate-tie strip along the foot. Each rectifier has
its own n-well, shared only with the devices whose bulk is on the same net
(M1 with M6 on p, M2 with M7 and M8 on hi), and M3, M4 and M5 have a well
each. The four stages are identical and placed in a row at a 96 um pitch,
and rfin is a balanced Metal5 tree, so that every coupling capacitor sits
at the same path length from the pin. The core covers 384.2 x 99.1 um
(38,086 um2), against the 7,000 um2 that the plan estimated.

![Drawn multiplier core](doc/mult_layout.png)

The picture is drawn from the build by `make doc/mult_layout.png`.

`make extracted` extracts the core with Magic (`layout/extract.tcl`,
capacitance only, flattened, with the schematic's port order and net
names) and adds one capacitor from each of the 20 n-wells to vss
(`cherect/extract.py`: 0.07 fF/um2 of area, 0.47 fF/um of perimeter and
5.6 fF a well, from the well's drawn shape). The wells add 530.0 fF beside
Magic's 963.3 fF. Four small floating pieces that Magic finds at the
origin of R1's cell, one a stage, are tied to vss through 1e15 Ohm, which
gives them a DC path and nothing else. Magic writes each finger as a
device of its own, and the script writes the fingers of one device as one
instance with m (180 fingers in 32 instances), each junction the mean over
its fingers on its own net. That netlist gives the same held currents
within 0.005 pA and takes a third of the time (`runs/finger_merge.txt`).
Every multiplier bench of the macro simulates this netlist, except
prebias, whose gain is stated on the schematic. The external match is
tuned to the extracted chain's input capacitance (1058 fF at tt and
200 mV, against 775 fF for the schematic chain).

`make rules` measures two of the PDK's rules on the drawn core with the
project's own script (`cherect/rules.py`): every part of an N+ area outside
an n-well within 20 um of a substrate tie (LU.b), and the space beside wide
lines on Metal1 to Metal5 and TopMetal2. The core has no N+ outside a well,
so LU.b has nothing to measure there.

## 4. Benches

The held-rail benches (rail04, rail30, rail10, prebias, dropout) are
command benches driven by `cherect/rail.py`. In the search runs each
pre-bias capacitor is held behind 25 kOhm and a 100 uH choke, and the
pumping and stage nodes are held to ground behind 10 kOhm and the same
choke, which keeps their swing, so that a run of 300 carrier cycles
settles to about 1 pA (`runs/held_settling.txt`). The search runs use
abstol 10 fA, reltol 1e-5 and vntol 1 nV, because at the default reltol
every held current took a start-dependent step of 15 to 35 pA (section 8
there). Every step of a search run sits at the 22.2 ps cap (trtol 1000),
and a run whose step leaves the cap fails, because a time grid shifted
against the carrier moves every held current by up to 10 pA (section 6
there). A start
more than 3 % off the carrier's level is first brought onto it by secant
steps of the EMF. A start run whose held pre-bias or rung currents still
move by more than 1 nA between its last two 100-cycle windows ends the
search at once, because near its balance a pre-bias node passes about
10 nS, and that is 100 mV of the node. The chain at 600 mV moves by 42 to
110 nA there (rail30 and dropout), and the chain at 200 mV by 75 to 252 pA
(rail04; first search runs of the CI run of c4f79d9).
The search finds the held values and the source EMF together: a Jacobian
from runs side by side that each step one group of like holds three
stages apart, with the carrier's shared path taken out and added back;
damped Newton (Levenberg-Marquardt) steps; then each pre-bias node's
balance bracketed to 1 mV in two runs with every other hold at its zero,
a third run at the zeros that must lie on each bracket's line (else the
sign change lies inside the noise), and a run with every node at the end
that is worse for the bench's rows, which must pass less than 10 pA (1 nA
for a stage hold). No sign change or a rising slope fails, and so does a
search that is not resolved in eight rounds. The Jacobian runs are 16 of
the chain's search runs, so a deck may name a slopes file that keeps a
probed Jacobian for each corner (`benches/chain04.slopes.json` for rail04
and core04, made by `python3 -m cherect.rail --keep-slopes`). A search
at such a corner whose start run passes at most 100 pA on every pre-bias
hold starts from it and probes again only after moving 10 mV, so that
from its presets it makes only the bracket runs and the final preset's
run. A start further off probes its own, because the stage nodes' slopes
move with the pre-bias. The slopes steer the steps and nothing else, since every
balance is still bracketed by its own runs. The final run of 2,000
carrier cycles starts every node at the balance and averages over the
last 200. Let go of its holds, the chain loads the carrier differently
(1.4 % of the amplitude at tt on the drawn core), and the pin settles
within 200 cycles, so up to two free runs of 300 cycles from the balance
level the EMF first. A final run that still misses the level by more
than 0.5 % is made again, at most three in all. Every run fails on an operating-point fallback and on a state at
t = 0 away from its presets, and the deck benches' post scripts fail on a
fallback in their logs. At low rails the detector and switch get .nodeset
values (`benches/lowrail.spice`).

core04 is rail04 without the clamp, detector and switch: the drawn
multiplier alone, from its own extraction, into a held 0.4 V rail. It is
the one row of the configuration of the drawn core (`signoff/mult.toml`),
which also runs the PDK's DRC and LVS on the layout.

whole runs the macro at 600 mV into the tag load (1 MOhm and 2 pF on
vload). The carrier is levelled with the rail held where the macro takes
no current, and the start-up then runs from 0.25 V under the corner's
rising threshold, taken from the threshold ramp on the same cells, with
every pre-bias capacitor empty. The run lasts the wake time recorded for
the corner plus 10 %, then 800 cycles for the dip, the recovery and the
200-cycle window, at most 10,000 cycles (11.1 us). The climb from 0.7 V with
the detector awake is the charge bench's, and the detector's quiet start
from 0 V is the wake bench's.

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

The figures below come from `.ci/run` in a clean clone of commit d5c47bf
with an empty HOME, started at 16:42 UTC on 8 cores. The multiplier is
simulated from the drawn core's own extraction, and the clamp, detector
and switch from their schematics (tt at 27 C; ss_cold, ss with slow
passives at 0 C; ff_hot, ff with fast passives at 70 C). The run took
3222 s (54 minutes). The spec check of cherect took 3076 s and its planted
faults 130 s, and the drawn core's configuration, which runs beside it,
passed DRC, LVS and its extraction check and took 1532 s for its spec
check. It ended SIGNOFF FAIL on one item: the prebias_reversed fault left
prebias without a gain, which signoff does not count as a failed row, and
its pending row had been dropped. Commit e1f0402 puts that row back and
changes nothing else that runs. The same command on e1f0402 gave the same
figures and ended with both configurations OPEN and exit 0 in 3344 s
(56 minutes; spec check 2926 s, faults 401 s). Every other failing item
was on the pending list. The rail searches at tt and ff_hot started from
their presets and stored slopes and resolved in two rounds each. On
commit 18398e5, whose extraction merges the drawn core's parallel fingers
(section 3), the same command gave the same rail, whole-circuit and
detector figures and ended with both configurations OPEN and exit 0 in
2548 s (42 minutes; spec check 2215 s, faults 306 s, drawn core's spec
check 676 s). whole at ss_cold was the last bench to end: it started 15
minutes into the run, levelled at four held rails for 7 minutes and then
ran its 10,000 cycles for 15.

| Row | Limit | Worst | Corner | Status |
|-----|-------|-------|--------|--------|
| rail_current, rail04.iout_ua (uA) | at least 0.4 | 0.2327 (1.714 at ff_hot) | tt | pending: no stable balance at ss_cold, and 0.225 to 0.244 uA at tt from starts 50 mV off (runs/presets.txt) |
| core_current, core04.iout_ua (uA), drawn core alone | at least 0.4 | 0.2327 (1.714 at ff_hot) | tt | pending: no stable balance at ss_cold |
| clamp_hold, rail30.clamp_excess_na (nA) | at least 0 | | | pending: the search at 600 mV does not settle |
| prebias_gain, prebias.gain | at least 1.3 | 44.96 (0.3591 against 0.00799 uA) | tt | met |
| pg_threshold, pgth.vrise_v (V) | 1.0 to 1.6 | 1.558 (least 1.065) | ss_cold | met |
| pg_threshold_mismatch, 30 samples (V) | 1.0 to 1.6 | 1.569 (least 1.049) | ss_cold | met |
| wake_time, wake.ton_us (us) | at most 1 | 0.228 | ff_hot | met |
| startup_no_early_wake, wake.early_v (V) | at most 0.1 | 0.013 | ss_cold | met |
| idle_current, idle.i_na (nA) | at most 200 | 197.3 | tt | met |
| model_agreement, model.err_pct (%) | at most 15 | | | pending: no figure in this run (an ngspice stop in a stage run at tt; at ss_cold and ff_hot the first stage run did not settle; 2.76 % at tt outside it, section 4.2) |
| function_typical, whole.vload_v (V) | 1.0 to 3.0 | 1.345 | tt | met (pg at 3.99 us, 0.034 V hold margin) |
| function, whole.vload_v (V) | 1.0 to 3.0 | 1.345 (1.491 at ss_cold, 1.429 at ff_hot) | tt | met |
| one_wake, whole.pg_edges | exactly 1 | 1 | every corner | met |
| hold_margin, whole.hold_margin_v (V) | at least 0 | 0.016 (0.034 at tt, 0.123 at ff_hot) | ss_cold | met |
| hold_margin_charge, charge.hold_margin_v (V) | at least 0 | 0.023 | ss_cold | met |
| one_wake_charge, charge.pg_edges | exactly 1 | 1 | every corner | met |
| powerdown_leakage, stretch, leak.i_na (nA) | at most 20 | 150.8 | ff_hot, 70 C | missed (multiplier 48.0, clamp 102.5) |
| pg_fall, pgth.vfall_v (V) | at least 0.9 | 0.947 | ff_hot | met |
| pg_fall_mismatch, 30 samples (V) | at least 0.9 | 0.924 | ff_hot | met |
| low_rail_off_04, low_rail_off_07 (nA) | at most 100 | 0.33, 0.34 | ff_hot | met |

whole now starts 0.25 V under the corner's rising threshold (section 4).
At ss_cold it woke at 6.94 us and held the tag with only 0.016 V above the
falling threshold. That margin rests on the carrier's level. A run of the
same bench levelled at a held rail of 1.548 V rather than 1.531 V, with a
1 % lower EMF, lost pg 2.4 us after the wake (design failure note 4.14),
so the start-up at ss_cold is marginal. The searches at 600 mV (rail30,
dropout) and rail10 at ss_cold now end after their first run, which does
not settle (design failure note 5.2). Decks that start the match with a
carrier pulse and hold each stage's exit node settle that run at tt, but
their search finds no balance in eight rounds, so they were not merged
(note 5.3). Every unmet row, every part not
built yet and each listed miss is in `signoff/pending`, which CI prints.
The run is still far above the 25 minutes aimed at (`ci_time` there).

## 4.2 Model

`cherect/model.py` holds the Dickson output equation with the
pumping-node parasitic (voltage-boost rectifier reference, section 2,
Eq. 1), with N = 4 and f = 900 MHz. It gives the current into a held rail,
the rail on a resistive load, the charging time of Cstore or an external
capacitor, and the ripple. It is fitted at 200 mV into 0.4 V with the
pre-bias at its balance and holds near that point only. At 600 mV it fails
against the transistors (datasheet section 5).
The command bench `model` fits on held runs of
the drawn stage (stage_drawn, extracted alone): once as the chain's first
stage at lo 0 V, and once at lo 0.3 V as an inner stage with the rest of
the chain on both of its ports, each side taken from the stage's own port
admittances. Each place gets its own Vth and both share one Rs. The
model's Vth is the mean of the two, weighted equally because the chain has
two end stages and two inner ones. C and Cp come from an AC run. The bench
then makes its own core04 search and prints err_pct at the amplitude that
the search reached. At tt this gave Vth 0.0941 V, Rs 139.6 kOhm, C 2560 fF
and Cp 315 fF, and 0.242 uA against the drawn core's 0.2355 uA, an err_pct
of 2.76 % against the 15 % of model_agreement (the bench's command run in
a `signoff sim` folder at tt with two search runs side by side, model
against extracted, `runs/model_fit.txt`, attempt 3). The figure leans on
the equal weighting. Weighted 3 to 1 towards either place, the same runs
give -16 % or +21 %. In the CI run of 7c2305e the bench gave no figure: at
tt a probe run of the inner stage stopped on its first step, and at
ss_cold and ff_hot, where the stage decks hold no presets, the first stage
run did not settle. With the search runs at reltol 1e-5 (`signoff sim
signoff/cherect.toml model --corner tt` on commit 68d23b0) the first
stage and the inner stage at 0.08 V resolved, but the inner stage at
0.10 V did not in eight rounds, because its pumping-node hold stayed at
0.4 to 5.5 nA against the 1 nA of a stage hold. The earlier fits gave 328 % (schematic stage between
ideal rails) and 123 % (first and last stage) (design failure note 4.13).

## 4.3 Schematic and drawn core

The rail current of the multiplier alone into a held 0.4 V rail at 200 mV
is compared below on the schematic chain (rail04, where the clamp,
detector and switch share the held rail) and on the drawn core's own
extraction (core04). Every figure is at the pre-bias balance, bracketed
by its search and read from the final run of 2,000 carrier cycles. From
power-up the pre-bias builds over thousands of carrier cycles at ff_hot
and far longer at tt and ss_cold, and until then the chain delivers a
small fraction of these currents.

| Corner  | Schematic (uA) | Extracted (uA) | Extracted run |
|---------|----------------|----------------|---------------|
| tt      | 0.366 | 0.2327 | core04 in the CI run of d5c47bf, two rounds from its presets and stored slopes, vpin 199.88 mV; 0.225 to 0.244 from starts 50 mV below and above (`runs/presets.txt`, design failure note 2.19) |
| ff_hot  | no balance | 1.714 | core04 in the CI run of d5c47bf, vpin 200.03 mV |
| ss_cold | no balance | no balance | the same; every held pre-bias current stays between -5 and -16 pA while pa moves from 160 to 196 mV, so the search finds no balance in eight rounds |

The schematic figure at tt comes from `signoff sim signoff/cherect.toml
rail04 --corner tt` on commit 3bbd1a6. The same command on the drawn core,
started from core04's tt balance (commit a5741be), brackets its own
balance and gives 0.236 uA as well, with 0.257 V of pre-bias headroom. The drawn core delivers about a
third less than the schematic at tt. Its pre-bias balances 7 to 10 mV lower
on every node, and its input capacitance is 1058 fF against 775 fF
(design failure note 4.12). At ss_cold the pre-bias nodes charge on with
a held current that hardly depends on their own voltage, so the search
finds no balance near the schematic's (note 4.9 shows why the network
cannot follow the threshold there). rail_current and core_current ask
0.4 uA at every corner, so both stay open at tt and ss_cold.

## 5. Use

The project needs ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 or later, and the sign-off command
`signoff`, which is a required tool of this project. `make demo` and
`make test` install the Python packages of `requirements.txt` (numpy 2,
matplotlib, pytest and the klayout module) themselves. The main commands are these.

| Command          | What it does |
|------------------|--------------|
| `make`           | Netlists the leaf schematics from xschem into `build/xschem/` |
| `make demo`      | Runs the main bench (rail04) at the typical corner, says what it runs, and prints its figures and the rail_current verdict |
| `make test`      | Runs pytest, then `signoff run` on every configuration in `signoff/` side by side (the macro's printed as it runs, the drawn core's after it), then prints `signoff/pending` |
| `make extracted` | Extracts the drawn multiplier core, and its stage alone as stage_drawn, with Magic, adds the n-well junctions (architecture section 4) and merges parallel fingers into `build/extracted/own/`, printing a table of the wells |
| `make presets`   | Runs rail04 and rail30 from presets 50 mV below and above the balance at every corner into `runs/presets.txt` (not part of test) |
| `make crossings` | Runs the block benches at the crossings of the ranges into `runs/crossings.txt` (not part of test) |
| `make rules`     | Measures LU.b and the wide-line spacing rules on the drawn core and prints the worst distance per rule |
| `make powerdown` | Runs the power-down bench (pd from an inverter on vload) at tt, ss_cold and ff_hot (not part of test) |
| `make noise`     | Runs the detector's .noise estimate of its threshold noise at tt, ss_cold and ff_hot (not part of test) |
| `make plots`     | Draws the datasheet's curves from the model into `doc/` (not part of test) |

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
| `doc/`     | Datasheet (`datasheet.rst`) with its plots, design review table and design failure notes |
| `runs/`    | Recorded block-bench, crossings and study results with the commands that made them |
