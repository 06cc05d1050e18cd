.. ---------------------------------------------------------------------------
.. datasheet.rst          cherect harvesting macro datasheet
.. ---------------------------------------------------------------------------

=================
cherect datasheet
=================

1. Description
==============

cherect is an RF-to-DC harvesting macro in IHP SG13G2 for a passive UHF
sensor tag. It turns a 900 MHz carrier of 200 to 600 mV amplitude at rfin
into a stored rail (vstore), and it closes a load switch onto the tag once
that rail is high enough for the tag to wake.

A four-stage Villard multiplier of eight LV PMOS rectifiers (128u/0.2u)
charges a 30 pF MIM storage capacitor (Cstore). Each rectifier sits in its
own n-well, tied to its cathode, and each stage is pumped through a 2.4 pF
MIM capacitor. The gate of every rectifier is held below its cathode by its
own 0.6 pF pre-bias capacitor, which a ladder of diode-connected LV PMOS
charges from the stage's pumping node. A stack of three diode-connected HV
NMOS (1.6u/0.7u) clamps the rail. The power-good detector compares a PMOS
diode against a sink of long NMOS segments, adds a second diode for the
hysteresis once pg is high, and drives pg through a Schmitt trigger. A NAND
of pg and the inverted pd drives a 100 um HV PMOS load switch from vstore
to vload.

The multiplier is drawn in Magic and is simulated from its own extraction.
The clamp, detector and switch are schematic.


1.1 Block diagram
-----------------

The macro and its bench source are shown below. The 50 Ohm source and the
L-match are off-chip.

::

     bench only (off-chip)                 cherect macro
   50 Ohm - L-match (Q 30) -+- rfin -> mult -+- vstore -----------------------+----------+
                            |     (4 stages) |                                |          |
                           vss               +- Cstore 30 pF (cap_cmim)       |          |
                                             +- clamp (HV NMOS diode stack)   |          |
                                             +- pgdet -- pg ------------------+> loadsw -+-> vload (tag)
                                             |     ^ pd                       |    ^ pd
                                             +-----+--------------------------+----+


2. Pins
=======

The macro has the pins below. Every logic level is referred to vstore.

======  =========  ===================================================================
Pin     Direction  Function
======  =========  ===================================================================
rfin    input      RF input after the external match
vss     ground     RF return and substrate
vstore  inout      Stored rail: multiplier output, Cstore, clamp and detector supply
vload   output     Switched rail to the tag
pg      output     Power good, high when the tag may wake
pd      input      Power-down, active high, with an internal pull-down while awake
======  =========  ===================================================================

pd is a level and must come from a source that stays powered while it is
high, such as an always-on part of the tag supplied from vstore. The
pull-down holds a floating pd low from power-up. A pd once driven high
stays high until it is driven low, because the pull-down is gated by the
pd Schmitt trigger.


3. Operating conditions
=======================

The macro is specified under the conditions below.

==================================  ==============================  ====
Parameter                           Value                           Unit
==================================  ==============================  ====
Carrier frequency                   900                             MHz
Carrier amplitude at rfin           200 to 600                      mV
Temperature                         0 to 70                         C
vstore range of the detector        0.9 to 3.0                      V
Cstore, on chip                     30                              pF
External capacitor on vstore        allowed
Tag load on vload                   1 MOhm in parallel with 2 pF
RF source (bench, off-chip)         50 Ohm, L-match of loaded Q 30
==================================  ==============================  ====

The match is tuned once at tt to the extracted chain's input capacitance
(1058 fF at 200 mV and a 0.4 V rail). Supply currents are stated at a
1.8 V rail unless a row names another.

Every figure is simulated at the three corners below.

=======  ===========  ========  ===========
Corner   Transistors  Passives  Temperature
=======  ===========  ========  ===========
tt       tt           typical   27 C
ss_cold  ss           slow      0 C
ff_hot   ff           fast      70 C
=======  ===========  ========  ===========


4. Electrical characteristics
=============================

Every figure in this section comes from ngspice 45 at the corners of
section 3. Min and max are the lowest and highest figure over the three
corners, with the corner in parentheses, and typ is the figure at tt. A
dash means that the row has no other figure. Limits are the
specification's rows unless they are marked as the project's own rows
(project) or as budgets of the plan (plan). A row without a figure at a
corner is not met there. View says whether the figure comes from the
multiplier's own extraction, with any other block as schematic
(extracted), from schematics alone (schematic) or from the model (model).
The runs are listed in section 4.6.


4.1 Multiplier
--------------

The multiplier figures below are taken with the rail held at 0.4 V and a
200 mV carrier unless the row names other conditions. Every rail-current
figure is at the pre-bias balance. From power-up the pre-bias builds over
thousands of carrier cycles at ff_hot and far longer at tt and ss_cold,
and until then the chain delivers a small fraction of these currents.

===================================  ===================  =========  ==================  ====  ======================  ======================  =========  =========================
Parameter                            Min                  Typ        Max                 Unit  Limit                   Status                  View       Run
===================================  ===================  =========  ==================  ====  ======================  ======================  =========  =========================
Current into the rail                no figure (ss_cold)  0.2327     1.714 (ff_hot)      uA    at least 0.4            not met at tt, ss_cold  extracted  CI
Current into the rail                \-                   0.366      \-                  uA    at least 0.4            not met at tt           schematic  rail04-schematic
Pre-bias headroom to \|Vth\|         0.1939 (ff_hot)      0.257      \-                  V     at least 0.2 (project)  not met at ff_hot       extracted  CI
Chain input capacitance              \-                   1058       \-                  fF                                                    extracted  match tuning (README 3.1)
Pre-bias gain, tt only               \-                   44.96      \-                        at least 1.3            met                     schematic  CI
Clamp excess at 3.0 V, 600 mV        no figure            no figure  no figure           nA    at least 0              no figure               extracted  CI
Current into 1.0 V, 400 mV, ss_cold  \-                   \-         \-                  uA    at least 1.0 (stretch)  no figure recorded      extracted  \-
Model current into the rail          \-                   0.242      \-                  uA                                                    model      model
Model against extracted current      no figure (ss_cold)  2.76       no figure (ff_hot)  %     at most 15              not met at ss_cold, ff  model      model
===================================  ===================  =========  ==================  ====  ======================  ======================  =========  =========================

The rail current is the main figure of the macro, and it is not met. The
drawn core delivers 0.2327 uA at tt against the 0.4 uA minimum, about a
third less than the schematic chain (design failure note 4.12), and its
search finds no stable balance at ss_cold. The same 0.2327 uA comes from
core04 (the drawn multiplier alone) and from rail04 on the drawn core in
the CI run of d5c47bf. Searches started 50 mV below and above the
balance at tt give 0.225 and 0.244 uA, because the chain's pre-bias has a
weak common mode (design failure note 2.19), so the tt figure is known to
about 4 %. At ff_hot the headroom is 0.194 V, with a rectifier \|Vth\| of
0.339 V and a largest pre-bias of 0.145 V. The pre-bias gain is 44.96, from
0.3591 uA against 0.00799 uA of the diode-gated chain. The clamp's excess
current has no figure, because the search at 600 mV brackets no balance.

The model current is evaluated at the 199.948 mV that the extracted chain
reached, into 0.4 V, and it is 2.76 % above the extracted 0.2355 uA of the
same run. The model has no fit at ss_cold or ff_hot yet, so the row is not
met there.


4.2 Clamp
---------

The clamp's current is swept with its rail held by an ideal source, as
listed below.

======================  ===============  ====  =============  ====  ============================  =================  =========  ========
Parameter               Min              Typ   Max            Unit  Limit                         Status             View       Run
======================  ===============  ====  =============  ====  ============================  =================  =========  ========
Clamp current at 1.8 V  0.449 (ss_cold)  6.91  102 (ff_hot)   nA                                                     schematic  clamp_iv
Clamp current at 2.0 V  2.90 (ss_cold)   37.4  371 (ff_hot)   nA    at most 200 at ff_hot (plan)  not met at ff_hot  schematic  clamp_iv
Clamp current at 3.0 V  3.99 (ss_cold)   7.22  11.1 (ff_hot)  uA                                                     schematic  clamp_iv
======================  ===============  ====  =============  ====  ============================  =================  =========  ========

The clamp is sized at 3.0 V on the chain's current with every rectifier
gate forced at the largest pre-bias allowed at each corner (2.06, 2.41 and
1.72 uA at tt, ss_cold and ff_hot). A plain diode stack cannot also meet
the plan's 0.2 uA at 2.0 V and ff_hot.


4.3 Power-good detector and load switch
---------------------------------------

The detector and switch figures below are schematic. The thresholds are
vstore at the pg edges on a ramp of 10 mV/us, and the wake time is taken on
a 1 V/us ramp with the tag load.

==================================  =================  ================  ================  ====  =======================  =========  =========  =======================
Parameter                           Min                Typ               Max               Unit  Limit                    Status     View       Run
==================================  =================  ================  ================  ====  =======================  =========  =========  =======================
Rising threshold                    1.065 (ff_hot)     1.3526            1.558 (ss_cold)   V     1.0 to 1.6               met        schematic  CI, detector
Rising threshold, 30 samples        1.049              1.3388 to 1.3644  1.569 (ss_cold)   V     1.0 to 1.6               met        schematic  CI, detector
Falling threshold                   0.947 (ff_hot)     1.252             1.4601 (ss_cold)  V     at least 0.9 (project)   met        schematic  CI, detector
Falling threshold, 30 samples       0.924 (ff_hot)     1.2355 to 1.2632  \-                V     at least 0.9 (project)   met        schematic  CI, detector
Rising threshold drift, 0 to 70 C   -3.59 (ff)         -3.50             -3.45 (ss)        mV/K  1.2 in magnitude (plan)  not met    schematic  pgth-temperature
Wake time                           0.0658 (ss_cold)   0.12077           0.228 (ff_hot)    us    at most 1                met        schematic  CI, detector, crossings
vload while vstore is below 1.0 V   0.012966 (tt)      0.012966          0.013 (ss_cold)   V     at most 0.1              met        schematic  detector, crossings
Idle current, awake, RF off         180.7 (ss_cold)    197.3             207.9 (ff_hot)    nA    at most 200 at tt        met at tt  schematic  CI, crossings
Switch current into the tag, 0.4 V  0.0009 (ss_cold)   0.0039            0.33 (ff_hot)     nA    at most 100 (project)    met        schematic  detector, crossings
Switch current into the tag, 0.7 V  0.00007 (ss_cold)  0.0040            0.34 (ff_hot)     nA    at most 100 (project)    met        schematic  detector, crossings
pd pull-down current, pd at 1.8 V   0.164 (ff_hot)     0.194             0.194 (tt)        pA                                        schematic  pd
==================================  =================  ================  ================  ====  =======================  =========  =========  =======================

The typ range of the sampled thresholds is the spread of the 30 samples at
tt. The rising threshold drifts by about -3.5 mV/K at every process corner
because the detector has no compensating term, and the rows still hold
with about 0.04 V to spare at both ends. The idle current at ff_hot is
above 200 nA, where the specification states no limit. The thresholds over
temperature are plotted in section 5.


4.4 Whole circuit
-----------------

The whole circuit runs at 600 mV with the tag load. It starts with pg low
and the pre-bias capacitors at 0 V from a rail 0.25 V under the corner's
rising threshold (1.103 V at tt, 1.308 V at ss_cold, 0.815 V at ff_hot),
and runs until 800 cycles after the expected wake, at most 10,000 carrier
cycles (11.1 us). The multiplier is extracted, and the clamp, detector and
switch are schematic. The figures are listed below.

===================================  ===============  =====  ===============  ====  ====================  ======  =========  ===
Parameter                            Min              Typ    Max              Unit  Limit                 Status  View       Run
===================================  ===============  =====  ===============  ====  ====================  ======  =========  ===
vload, last 200 cycles               1.345 (tt)       1.345  1.491 (ss_cold)  V     1.0 to 3.0            met     extracted  CI
Time of the pg edge after the start  0.675 (ff_hot)   3.99   6.94 (ss_cold)   us                                  extracted  CI
Hold margin above falling threshold  0.016 (ss_cold)  0.034  0.123 (ff_hot)   V     at least 0 (project)  met     extracted  CI
pg edges                             1                1      1                      exactly 1 (project)   met     extracted  CI
Hold margin, charge bench            0.023 (ss_cold)  \-     \-               V     at least 0 (project)  met     schematic  CI
pg edges, charge bench               1                1      1                      exactly 1 (project)   met     schematic  CI
===================================  ===============  =====  ===============  ====  ====================  ======  =========  ===

The hold margin at ss_cold is small and rests on the carrier's level. A run
levelled with a 1 % lower EMF lost pg 2.4 us after the wake (design failure
note 4.14). From a 0.7 V rail the drawn core would need about 28 us to
reach the threshold at ss_cold. The charge bench charges Cstore from 0.7 V
with 2 uA through the detector and switch alone, so it checks the wake-up
without the multiplier.


4.5 Power-down and low rail
---------------------------

The power-down and low-rail figures are listed below.

================================  ===  ============  ==============  ====  =====================  =================  =========  =========
Parameter                         Min  Typ           Max             Unit  Limit                  Status             View       Run
================================  ===  ============  ==============  ====  =====================  =================  =========  =========
Rail current, pd asserted, 70 C   \-   not recorded  150.8 (ff_hot)  nA    at most 20 (stretch)   not met at ff_hot  extracted  CI
pg on a 0.9 V rail                \-   \-            0.094 (ff_hot)  mV    at most 90 (project)   met                schematic  crossings
Switch current on a 0.9 V rail    \-   \-            0.35 (ff_hot)   nA    at most 100 (project)  met                schematic  crossings
Detector current on a 0.9 V rail  \-   \-            13.5 (ff_hot)   nA                                              schematic  crossings
================================  ===  ============  ==============  ====  =====================  =================  =========  =========

The 150.8 nA with pd asserted is 48.0 nA of the extracted multiplier and
102.5 nA of the schematic clamp, with the pd pull-down under 1 pA and the
detector and switch at 0.4 nA. The 0.9 V rows are run at ff_hot only.

pd driven from the tag's own supply (an inverter on vload) is a special
case. While pd decays with vload through mid-rail, the detector and switch
draw 595 to 670 nA on average over 2.3 to 2.9 us, against the 200 nA idle
budget, and a tag that holds its sleep request through the dip makes the
macro cycle 9 to 11 times in 30 us (powerdown run, schematic, every
corner). The macro restarts once when the tag's reset clears the request
as vload falls.


4.6 Runs behind the figures
---------------------------

Each run named in the tables is listed below with its command and view.
Commands are run from the project root.

================  ===============================================================================================================  ============================================
Run               Command and record                                                                                               View
================  ===============================================================================================================  ============================================
CI                ``.ci/run`` in a clean clone of commit d5c47bf (README section 4.1)                                              extracted multiplier, other blocks schematic
core04            ``signoff sim signoff/mult.toml core04 --corner CORNER`` (README section 4.3)                                    extracted
rail04-drawn      ``signoff sim signoff/cherect.toml rail04 --corner tt`` on commit a5741be                                        extracted multiplier
rail04-schematic  ``signoff sim signoff/cherect.toml rail04 --corner tt`` on commit 3bbd1a6                                        schematic
model             ``python3 -m cherect.modelbench --workers 2`` at tt (runs/model_fit.txt, attempt 3)                              model against extracted
detector          ``signoff sim signoff/cherect.toml`` pgth, wake and idle per corner (runs/pd_pulldown.txt)                       schematic
crossings         ``python3 -m cherect.crossings --block detector --block clamp`` (runs/crossings.txt)                             schematic
clamp_iv          clamp sweep from 1.8 to 3.0 V (runs/clamp_iv.txt)                                                                schematic
pd                pd pull-down script pd_check.sh (runs/pd_pulldown.txt)                                                           schematic
pgth-temperature  pgth at tt, ss and ff at 0, 27 and 70 C (runs/pgth_temperature.txt)                                              schematic
powerdown         ``make powerdown`` (runs/powerdown.txt)                                                                          schematic
plots             ``python3 -m cherect.plots doc/``, or ``make plots``                                                             model
================  ===============================================================================================================  ============================================


5. Main curves from the model
=============================

The curves of this section are drawn by ``python3 -m cherect.plots doc/``
(``make plots``) from the Dickson model of the multiplier in
cherect/model.py, and the PNG files are generated by cherect/plots.py. The
model is fitted at 200 mV into 0.4 V and holds near that point only. It
assumes the pre-bias at its balance from the start. At 600 mV it fails
against the transistors, which charge Cstore far sooner and hold the tag
rail higher than it predicts. Its curves towards 600 mV therefore show
the model alone, and no model figure at 600 mV is given. The model is

::

   Vout = 2N (a Vamp - Vth) - Iout 2N (Rs + 1 / (f (C + Cp))),   a = C / (C + Cp)

with N = 4 and f = 900 MHz. Its parameters come from the fit at tt only
(attempt 3), because the model bench has no figure at ss_cold or ff_hot.
The fit is made on the drawn stage, extracted alone, once as the chain's
first stage and once as an inner stage between its own surroundings on
both ports. Vth is the mean of the two places' thresholds, weighted
equally because the chain has two end and two inner stages, with one Rs
for both (design failure note 4.13). It gives 0.242 uA into 0.4 V at
199.948 mV against the drawn core's 0.2355 uA, an err_pct of 2.76 % at tt.
The figure leans on that weighting: weighted 3 to 1 towards either place,
the same runs give -16 % or +21 % (runs/model_fit.txt, attempt 3). The
curves are the tt model's.

The fitted parameters are listed below, as the model bench printed them.

=====  ============  ===========================================
Name   Value         Meaning
=====  ============  ===========================================
Vth    0.09415 V     effective threshold of one rectifier
Rs     139.625 kOhm  stage resistance
C      2560.09 fF    pumping capacitance
Cp     315.169 fF    pumping-node parasitic
=====  ============  ===========================================

The generator prints the figures below beside the plots (model, tt fit).
It also prints the rail on 1 MOhm and the charging times at 600 mV and
draws the charging time against amplitude (charging_time.png), which are
not given here for the reason above. Its current into 0.4 V differs from
the bench's 0.241985 uA only by the rounding of the printed parameters.

==============================================  ========  =====
Model figure                                    Value     Unit
==============================================  ========  =====
a = C / (C + Cp)                                0.8904
Output resistance                               1120      kOhm
Open rail, 200 mV                               0.6714    V
Current into 0.4 V, 199.98 mV                   0.2422    uA
Rail at 0.4 uA, 200 mV                          0.2234    V
Rail on 1 MOhm, 200 mV                          0.3167    V
Amplitude for an open rail of 1.558 V           324.5     mV
Ripple at 1 uA on Cstore                        37.04     uV
==============================================  ========  =====

Efficiency against input power is not plotted, because the model has no
input power term.

.. figure:: rail_amplitude.png

   Rail against carrier amplitude, open, at constant loads of 0.1, 0.4 and
   1 uA, and on the 1 MOhm tag load. Model (tt fit), drawn by
   ``python3 -m cherect.plots doc/``. The model has no clamp, so its rail
   passes 3.0 V at the top of the range, where the clamp is meant to hold
   the circuit's rail (clamp_hold has no figure yet).

.. figure:: rail_current.png

   Current into a held rail against the rail voltage at 200, 400 and
   600 mV. Model (tt fit), drawn by ``python3 -m cherect.plots doc/``. The
   two markers are not from the model. They show the extracted core
   (0.236 uA, core04) and the schematic chain (0.366 uA, rail04-schematic)
   at tt, 200 mV and 0.4 V, both below the 0.4 uA minimum.

.. figure:: pg_threshold.png

   Rising and falling power-good thresholds at tt, ss and ff over 0, 27
   and 70 C. Schematic, not the model. Drawn by
   ``python3 -m cherect.plots doc/`` from the recorded pgth runs
   (runs/pgth_temperature.txt).


6. Layout
=========

The multiplier core (stage and the four-stage mult) is drawn in Magic by
layout/mult.tcl from the PDK's device generators. The four identical stages
are placed in a row at a 96 um pitch, and rfin is a balanced Metal5 tree,
so that every coupling capacitor sits at the same path length from the
pin. The drawn core is shown below.

.. figure:: mult_layout.png

   Drawn multiplier core, four stages in a row. Drawn from the build by
   ``make doc/mult_layout.png``.

Its dimensions are listed below.

==================================  ==================  =====
Item                                Value               Unit
==================================  ==================  =====
Stage                               93.0 x 91.1         um
Core                                384.2 x 99.1        um
Core area                           38,086              um2
MIM capacitors of one stage         3,995               um2
Magic's extracted capacitance       963.3               fF
n-well junctions added              530.0               fF
==================================  ==================  =====

The core covers 38,086 um2 against the plan's 7,000 um2 (not met). Cstore
(four 70.7 x 70.7 um MIM capacitors in the top-level netlist), the clamp,
the detector and the switch are not drawn. The project's own rule script
(``make rules``) finds no N+ outside an n-well in the core, so LU.b has
nothing to measure there. No DRC or LVS result of the drawn core is
recorded in the project yet, so this datasheet states none.
