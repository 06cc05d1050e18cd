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
limiter hold the pre-bias near 0.05 V at a 3.0 V rail and 600 mV. The clamp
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

RESULTS_SECTION

## 4. Use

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

## 5. Repository

| Path       | Contents |
|------------|----------|
| `xschem/`  | Leaf schematics: stage, stage_diode, clamp, pgdet, loadsw |
| `spice/`   | Hand-written levels above them: mult, mult_diode, cherect |
| `benches/` | One ngspice deck per bench, and the shared RF source |
| `cherect/` | Measurement code, the levelled-run driver and bench scripts |
| `tests/`   | pytest, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/`     | Design review table and design failure notes |
| `runs/`    | Recorded block-bench results with the commands that made them |
