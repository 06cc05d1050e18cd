.. ---------------------------------------------------------------------------
.. design_failures.rst    design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=========================
cherect design failures
=========================

Each note below records a failure met while the first circuit was designed,
its cause, and the fix now in the sources. Figures are from schematic runs
at the corner named.

1. Detector
===========

1.1 False power good at a low rail
----------------------------------

A current comparator between a PMOS and NMOS diode stack and a long PMOS
pull-up with its gate on vss raised pg between 0.5 and 0.9 V. At a low rail
the pull-up falls off as exp(V/nVt), while a two-device stack falls only as
exp(V/2nVt), so the stack side won again below threshold. A kick capacitor
hid it on the rising ramp, and at ff_hot pg never fell on the falling ramp.
The threshold is now a PMOS diode into a sink of long NMOS segments whose
gates are on the rail. The sink wins at every rail below threshold, on the
way down too, so the node that drives the comparator sits at vss there.

1.2 Kick capacitor pulled the falling threshold down
----------------------------------------------------

An 8 x 8 um capacitor from vstore to the comparator node fed about 1 nA on
the 10 mV/us ramp, as much as the comparator currents. At ff_hot it moved
the falling threshold to 0.59 V. The capacitor is now 2 x 2 um.

1.3 Soft falling edge
---------------------

The hysteresis switch was gated by the comparator node itself, so it acted
only once that node passed the NMOS threshold. It is now driven from an
inverter on pg, so the hysteresis flips with pg.

1.4 Power-down current through the mirror
-----------------------------------------

In power-down the pull-up that holds the comparator node at the rail fed
the threshold diode backwards through the mirror device, 1.2 uA at ff_hot.
The mirror's source now goes to vstore instead of the stack-enable node, and
the power-down current of the detector is 0.4 nA there.

1.5 Hysteresis that latched at a low rail
-----------------------------------------

Hysteresis made by adding mirror current while pg was high latched pg high
at a low rail. It was replaced by a change of the sink, which cannot hold pg
up by itself (but see 1.6).

1.6 Chatter when the switch closes
----------------------------------

In the whole-circuit run at tt, pg rose at 1.365 V, the switch closed onto
the discharged 2 pF of the tag, and the rail fell by charge sharing to
1.280 V, 57 mV above the falling threshold. pg still fell 200 ns later and
rose again 0.75 us after that (3 edges, and 294 at ss_cold in the charge
bench). The hysteresis switched extra sink segments in series, and their
long channels took microseconds to settle, so the hysteresis had not acted
when the dip arrived 10 to 30 ns after pg rose. The sink is now fixed, the
hysteresis is a second diode switched onto the threshold node by a PMOS,
which acts within nanoseconds, and pg comes from a six-transistor Schmitt
trigger. The charge bench (a slowly charged 30 pF rail, no carrier) now
guards it with the one_wake_charge and hold_margin_charge rows.

1.7 Time step too small where the Schmitt trigger snaps
-------------------------------------------------------

pgth stopped on 'timestep too small' at the Schmitt trigger's edge with a
0.2 us step cap (tt) and a 50 ns cap (three ff_hot mismatch samples), and
idle did the same with 0.5 us. The caps are now 20 ns in pgth and 50 ns in
idle.

1.8 Operating point lost at a low rail
--------------------------------------

With the rail held at 0.4 V at ss_cold every HV device of the detector and
the switch driver sits deep in weak inversion. Newton found no operating
point, gmin and source stepping both failed, and ngspice fell back to a
transient start that ignored every .ic line, so the run started with pg at
0.105 V, the switch gate at 0.317 V and the pd buffer flipped (held
detector and switch, ss_cold, schematic). The same fallback started the
whole-circuit run at ss_cold from a 0.004 V rail instead of 0.7 V. The
include benches/lowrail.spice now gives .nodeset guesses for the awake,
pg-low state, and every case converges at every corner without a fallback
(runs/lowrail.txt).

1.9 pd pull-down drew a microampere
-----------------------------------

The pd pull-down had its gate on vstore, so with pd driven to the rail it
conducted in strong inversion: 1.06 uA at 1.8 V and 3.96 uA at 3.0 V at
ff_hot, against the 20 nA written beside it. Its gate is now on pdn, so it
holds pd low while the macro is awake and is off in power-down, where it
carries below 1 pA at every corner. With that change alone a floating pd
coupled up to 44% of the rail through the Schmitt gates and held the macro
in power-down at every corner, so a 6 x 6 um MIM capacitor from pd to vss
keeps it below 0.12 V on a 1 V/us ramp (runs/pd_pulldown.txt). A pd
released after being driven high now floats high.

1.10 Crowbar current in the pd input (open)
-------------------------------------------

A tag that drives pd from an inverter on vload lets pd decay with vload
through mid-rail after a sleep request. While the macro is still powered
down, M2 of the pd Schmitt then feeds the feedback PMOS M4, whose drain is
on vss: 0.93 to 1.27 uA on a 1.6 V rail just above the trip. The detector
and switch average 595 to 670 nA over the 2.3 to 2.9 us before the trip,
with peaks of 2.5 to 3.0 uA, and peak at 3.7 to 4.2 uA where a tag's reset
pulls pd down, against the 200 nA idle budget (powerdown, schematic, every
corner, runs/powerdown.txt).

A starved pull-up was tried: a 0.3/100 um PMOS feeding M2, M3 and M7,
bypassed while the macro is awake, M4 at 0.3/30 um, the sink gates and
the pd pull-down moved two inverters further on, and the PMOS of the
switch's pd inverter at 0.3/12 um. It brought the slow-edge crowbar to 55
to 80 nA on average (peaks 107 to 157 nA) at every corner, and pgth, wake,
charge, idle and leak kept their figures at ss_cold and ff_hot. It did not
land. With it, whole fell back to a transient start at its first held rail
at tt and ss_cold unless the low-rail nodesets guessed pg high above 1.2 V,
and whole at tt and ss_cold gave no figure within the time of these runs,
so the function rows could not be shown to hold. The reset edge still
peaked at 0.56 to 2.5 uA for about 25 ns, and the start-up peak after the
trip rose to 5.5 to 6.9 uA.

2. Measurement
==============

2.1 Rail dip read as the rising threshold
-----------------------------------------

When the switch closes onto the 2 pF tag load, the rail dips through the
100 Ohm of the ramp source (at ss_cold from 1.598 V to 1.52 V). A threshold
taken from the local slope of the rail read the rise during that dip, up to
0.04 V low. The ramp direction is now taken from the rail's peak, and the
rising threshold is the highest rail up to the pg edge.

2.2 Whole-circuit carrier levelled at the start
-----------------------------------------------

With the rail at 0.7 V and 600 mV at rfin the multiplier conducts so hard
that its input resistance falls to a few hundred ohms. Through the match,
which is tuned for 45 kOhm, the pin amplitude saturated near 544 mV with a
376 mV source EMF (tt). Levelling at the start state is therefore
impossible, and an EMF that reached it would overdrive the chain once the
rail rose. The whole-circuit bench now levels its carrier at the circuit's
steady state, that is with the rail held where the holding source neither
feeds nor sinks current, and then runs from 0.7 V with that source.

2.3 Held pre-bias changed the carrier loading
---------------------------------------------

The pre-bias search first held each pre-bias capacitor with an ideal source
across it. That source forced the rectifier gate to follow its pumping node
at the carrier too, which changed the chain's input capacitance. Through the
high-Q match the carrier then rose by 5 % (rail30, tt) once the final run let
the nodes go, and the run failed its levelling check. Each hold now feeds
its node through 100 kOhm, far above the node's impedance at 900 MHz, so only
the average is held.

2.4 Pre-bias presets that only echoed their guess
-------------------------------------------------

At 200 mV the pre-bias network moves a few microvolts in 100 cycles, so a
search on the drift of a free pre-bias node returned its starting value. The
search now holds each pre-bias node and sets it where the holding current is
zero. At 200 mV that balance is very flat (about 0.004 nA/mV at tt), so the
search stops once the current is below 0.2 nA, which keeps the drift over
the window below a quarter of the 1 mV limit.

2.5 Match detuned at the process corners
----------------------------------------

The L-match is tuned once, at tt with 200 mV and a 0.4 V rail, for the
chain's input capacitance. Its loaded Q of 30 leaves a bandwidth of 30 MHz,
so the 10 % capacitor corners and a 3.0 V rail move the chain's capacitance
well outside it. With a 3.0 V rail at tt, and at ss_cold at any rail, a
56 mV source that gave 600 mV when tuned gave only 15 mV, and the levelled
EMF is about 2.2 V. The benches level the pin amplitude, so the rows are not
affected, but the printed available power (pav_dbm) is high at those points.

2.6 Final run that drifts off its level
---------------------------------------

The held pre-bias search moved the pre-bias by up to 35 mV after the
levelling (rail04, ff_hot), and a shallower pre-bias loads the carrier
less, so the free final run came out 12 % above its level. At a 3.0 V rail
the held and the free circuit also load the carrier about 1 % apart
(rail30, tt). The EMF is now scaled in proportion from the last held run,
and a final run that misses by more than 0.5 % is made again from its own
end state with its EMF stepped from the finals so far, three finals at the
most. This lengthens a held-rail bench to between 4 and 10 minutes.

2.7 Levelling against a limiting chain
--------------------------------------

With its rectifiers conducting hard, the chain holds the pin amplitude
almost still over a decade of EMF, and an unbounded secant on log amplitude
jumped from 2.1 V to 20 mV of EMF (rail30, tt). The EMF now moves by at most
a factor of four a run until runs lie on both sides of the target, and is
then interpolated between them.
2.8 Whole-circuit run too long for CI
-------------------------------------

The whole-circuit bench took 16 to 23 minutes of CPU a corner. Most of it
was the 10,800-cycle main run at about 1.9 ms a point, and the rest up to
twelve held levelling runs of 240 cycles that started from one rail and
EMF for every corner. The search now starts from the balance found at each
corner and ends in one held run, and the main run lasts the wake time seen
at that corner plus 10 %, then up to 800 cycles for the dip, the recovery and the
200-cycle window. A wake later than expected gets one longer run, bounded
at 6,000 cycles. The CPU time fell to 8.4 minutes at tt (wake at 4.6 us)
and 3.0 minutes at ff_hot (wake at 0.9 us, a 1,692-cycle run) in
`signoff sim` runs of whole at those corners. tt stays above the 8 minutes
aimed at, because 4.6 us at 50 points a cycle is already about 210,000
points. Because the window now closes about 1 us after the wake, vload_v is
the load rail on its way up (1.40 V at tt, 1.35 V at ff_hot) and not the
settled rail (vsteady_v, 1.61 and 2.07 V).

2.9 Balance search on the first pre-bias network
-------------------------------------------------

The held-pre-bias search now brackets the zero of each node's branch
current to 1 mV and fails without a sign change. On the first circuit's
network at tt (rail04, schematic) the pb nodes found no balance: as they
were lowered their held current grew more negative, and they ran past
0 V within eight runs, while the pa nodes crossed zero near 0.07 to
0.12 V. That network's balance, which the old search reported from its
preset, is therefore not resolvable, and rail04, prebias and rail30 give no
figure until a network with a designed limiter current replaces it.

2.10 Input power that followed the time step
--------------------------------------------

The real power into rfin, taken from the fundamentals of the pin's voltage
and current, read 0.054 uW at 50 points a cycle and 0.021 uW at 100 for the
diode-gated chain at 200 mV (tt). Gear's second-order formula turns a
capacitor's susceptance B into a conductance of B (w h)^3 / 4, and the
chain's input is almost all susceptance. That numerical loss is now taken
off, and the two runs agree within 0.9 % (runs/pin_steps.txt).


2.11 Coupled holds that the search could not resolve
----------------------------------------------------

With the ladder each stage has three held nodes (pa, pb and the rung wa)
that pull on each other as hard as on themselves, so stepping each node on
its own slope never settled (rail04 at tt, ten runs). The search now fits
one Jacobian for the three kinds, shared by the four identical stages, and
steps each stage by Newton steps before it brackets each node. On synthetic
chains it resolves about two thirds of three-kind cases within ten runs,
against none before. In the chain a node held at one value still passed
-7 to -153 pA in different runs, because the stage nodes started from the
last run's averages and the EMF was re-levelled after every run, so the
held current was not a function of the held values alone. Both now stay
fixed during the search, unless the amplitude leaves the 0.5 % tolerance.
The search runs also last 400 cycles behind 100 kOhm instead of 240 behind
1 MOhm, because the held node settled with about 0.7 us behind 1 MOhm.

2.12 Held runs that had not settled, and a search on their scatter
------------------------------------------------------------------

The scatter of 2.11 was settling, not noise. In a held run the stage
nodes, let go, settle over about 300 cycles, and the held currents follow
them at about 180 pA/mV; 400-cycle runs therefore read transients of up
to 280 pA, and numerical variants (time step, reltol, integration method)
moved the currents by less than that (runs/held_settling.txt, sections 1
and 2). The pumping nodes p and the stage nodes n are now held too, to
ground behind 10 kOhm and, for p, a 100 uH choke that keeps its swing
(`*@ stage` lines); with the pre-bias holds at 25 kOhm a 300-cycle run
settles to about 1 pA. The search finds the pre-bias holds, the stage
holds and the EMF together: a Jacobian from runs that step one group of
like holds three stages apart beside a base run, with the carrier's path
taken out of each run and added back as one term, because every hold
loads the shared carrier; Levenberg-Marquardt steps; per-node brackets
with every other hold at its zero, a third run at the zeros that must lie
on the line through each bracket (else the sign change lies inside the
noise); and a run with every node at its worse end for the held current
at the final preset. At tt it brought every pre-bias current under 7.5 pA
and every stage current under 0.2 nA, but did not bracket: near the
balance a node's current moved by up to 9 pA when holds of other stages
were stepped, more than its own 2 mV step moved it, and the Jacobian runs
gave pb1 and pb4 slopes of the wrong sign. A free run of 20,000 cycles
from that point kept every pre-bias within 0.4 mV and delivered 0.345 uA
(section 4 there; note 4.11). Started from that point, the search stopped
after its second round: in three of its bracket runs every pre-bias
current of every stage moved by 6 to 11 pA, where a step four times as
large in the first round had moved the other nodes by at most 2 pA
(section 5 there). The held current is therefore repeatable only to about
10 pA from run to run, as much as a 1 mV bracket swings at these slopes.
Not fixed: held currents repeatable to about 1 pA, and a search short
enough for CI (a synthetic chain of the measured Jacobian took 19 rounds
and 134 runs in one case of six).

2.13 Time grid shifted against the carrier
------------------------------------------

The 10 pA run-to-run error of 2.12 came from the time grid, not from the
circuit. Two held runs of the same deck repeated to 0.01 pA, but a hold
stepped by 0.45 mV let the truncation-error estimate shorten two steps
below the 22.2 ps cap, which moved the grid's phase against the carrier
for the rest of the run and every held current by 6 to 11 pA
(runs/held_settling.txt, section 6). The search runs now set trtol so
that no step leaves the cap (20 was enough on the schematic, the extracted
chain needed 100), and a search run whose step falls below the cap after
its first two cycles fails. With that, rail04 at tt bracketed every
pre-bias node to 1 mV with a held current of 8.44 pA and gave 0.366 uA
into 0.4 V (signoff sim rail04 at tt, schematic, 8.2 minutes).

2.14 Match detuned by the extracted input
-----------------------------------------

The extracted chain presents 1058 fF and about 35 kOhm at rfin at tt and
200 mV (fundamentals of a held run of core04 at the schematic's tt
balance), against the 775 fF of the schematic chain that the match's
shunt inductor was tuned for. With that inductor the match stood off
resonance on the drawn core. It is now tuned for 1058 fF, and the
prebias bench, which still runs the schematic chain, passes the
schematic's 775 fF to its source. The pin amplitude is levelled either
way, so the rows see 200 mV at rfin, but the EMF, and with it the
carrier's share in each held current, changes with the tuning.

2.15 Held start levelled across zero
------------------------------------

The first held search on the extracted core started from the schematic's
tt EMF of 96.6 mV and scaled it by the ratio of wanted to reached
amplitude. Because the amplitude follows the EMF only weakly far from
the balance (312 mV, 285 mV and 262 mV at 96.6, 62 and 43.5 mV), the
proportional steps undershot, and a Newton step of the coupled search
then took the EMF through zero. The start is now levelled by secant steps
of the EMF on the held runs, to within 3 % of the wanted amplitude, before
the search begins; on the extracted core at tt this took five runs, from
96.6 mV down to 20.0 mV.

2.16 Whole-circuit start too far below the threshold
----------------------------------------------------

On the drawn core whole started from 0.7 V took 10,000 cycles at tt (pg at
9.68 us) and found no wake in 10,000 cycles at ss_cold, where the rail
would have needed about 28 us (4.14). At 0.13 s a cycle that is 22 minutes
a corner on one core, and the run at ss_cold showed nothing of the wake.
The run now starts 0.25 V under the corner's rising threshold, taken from
the threshold run on the same cells, with every pre-bias capacitor empty,
which is the slowest climb from there. The climb from 0.7 V with the
detector awake is shown by the charge bench, and the detector's quiet
start from 0 V by the wake bench. At ss_cold the run from 1.308 V woke at
7.24 us (`signoff sim signoff/cherect.toml whole --corner ss_cold`,
extracted multiplier, 26 minutes on one core). The held levelling runs
were also refreshed to the drawn core's balance and EMF at each corner,
and the free level runs before each held bench's final run (section 4 of
the README) end most searches without a second final run.

2.17 Held currents inside the solver's tolerance
------------------------------------------------

The prebias search at tt stopped at 10 to 45 pA in eight rounds, and in
40. Its runs were settled, but at the header's reltol of 1e-4 the node
voltages converge only to about 10 uV, which through a 25 kOhm hold is
hundreds of pA. Each search run showed one step of 15 to 35 pA in every
held current at a moment that depended on its start, so two runs 0.5 mV
apart read 27 pA apart. The search runs now use reltol 1e-5 and vntol
1 nV, with trtol raised by the same factor so that every step stays at
the cap. Each pre-bias hold also has a 100 uH choke, because 25 kOhm alone
carried 1.1 uA of the carrier and moved the held currents by up to 26 pA
against the node let go. The held currents then hold to 0.1 pA, and the
prebias search resolves in three rounds from its preset (runs/
held_settling.txt, section 8).

2.18 CI past its time limit
---------------------------

The CI run on record for the last submission did not end within its
7200 s. The macro's configuration had ended, its planted faults after
1614 s, while the drawn core's configuration was still in its core04
searches. The same tree had taken 68 to 71 minutes on 8 cores here. Most
of that time is held searches of the four-stage chain: rail04, core04 and
the model bench's own core04 at every corner, and prebias at tt. Each
resolved search made about 37 runs of 300 cycles, and 16 of them were the
Jacobian runs of its first round. The searches that find no balance at
ss_cold probed again after 10 mV and ran all eight rounds.

The decks now name a slopes file that keeps a probed Jacobian for each
corner, and their presets are the balances of searches at this tree.
rail04 at tt then resolved in two rounds and 21 runs, and took 15.7
against 24.5 minutes on a loaded machine (runs/held_settling.txt,
section 9). The ss_cold searches start from the slopes of their first
round too, so they no longer spend 16 runs before their first step. The
clean-clone CI run of d5c47bf took 54 minutes, with every rail search at
tt and ff_hot resolved in two rounds. whole at ss_cold now ends the run,
and CI stays above the 25 minutes aimed at (ci_time in the pending list).

2.19 Rail current along the chain's weak pre-bias mode
------------------------------------------------------

rail04 at tt started 50 mV below and 50 mV above its balance gave 0.2251
and 0.2438 uA, 7.7 % apart, against 0.2342 uA from the preset, and each
search resolved to 1 mV and 10 pA (runs/presets.txt). The three balances
differ by a common shift of all twelve pre-bias holds, pa1 at 154.4, 156.4
and 158.0 mV, with pb and wa following. Along that common mode the
stages' pulls on one another nearly cancel each node's own slope, so the
held currents stay within the 10 pA limit over a few millivolts, while the
output current moves by about 2.6 % per millivolt. The per-node brackets
hold every other node at its zero, so they do not see this mode, and a
search stops where it enters the band, on the side it came from.

Not fixed: the figure of rail_current is known only to about 0.225 to
0.244 uA at tt. A search that ends with a step along the common mode,
sized from the held currents at the final preset and the Jacobian's weak
direction, or a limit on the sum of the held currents well below 10 pA,
would pin it. make presets stays pending.

2.20 CI past its time limit on a slower machine
-----------------------------------------------

The CI run on record for 008ab16 stopped at its 7200 s limit, and a
clean-clone run of the same tree took 8033 s on 8 cores, where e1f0402,
with the same benches, had taken 3344 s. rail04 and core04 at tt passed
signoff's 60-minute limit of a bench. Alone on the machine the first held
run of rail04 at tt now took 132.7 s and the bench 36.4 minutes, about
twice the times of 2.18. Almost all of a run is the evaluation of the PSP
devices, and Magic writes every finger of the drawn core as a device of
its own, 180 instances where the schematic has 32.

cherect/extract.py now writes the fingers of one device, on the same four
nets with the same w and l, as one instance with m, each junction the mean
over its fingers on its own net. The kit's junction model is linear in
area and in the perimeter beyond the gate edge, which every drawn finger
has, so the held currents agree within 0.005 pA and rail04 at tt gives
the same balances and 0.23268 uA. The bench took 10.0 minutes
(runs/finger_merge.txt), and the clean-clone CI run of 18398e5 took 2548 s
with the same figures. CI stays above the 25 minutes aimed at (ci_time in
the pending list).

3. Clamp
========

3.1 Four-device stack too weak
------------------------------

A stack of four diode-connected HV NMOS (W 1u) carried only 9.7 nA at
ss_cold and 3.0 V against about 10 uA wanted. The clamp is a stack of three.

3.2 Current ratio against length
--------------------------------

The ratio between the clamp current at ss_cold and 3.0 V and at ff_hot and
1.8 V is about 20 at L 0.45 um and about 17 at L 2 um, but about 36 at
L 0.6 to 0.7 um. The clamp uses L 0.7 um.
3.3 Clamp sized at 3.0 V misses the 2.0 V budget
-------------------------------------------------

The clamp must sink 1.5 times the chain's current at 3.0 V and 600 mV with
every gate forced at the largest pre-bias allowed, and draw at most 0.2 uA
at 2.0 V at ff_hot. The forced chain gives 2.41 uA at ss_cold, so the two
bounds need a ratio of about 18 between the stack's current at 3.0 V at
ss_cold and at 2.0 V at ff_hot. No plain stack of diode-connected HV NMOS
reached more than 10.5 (three devices, L 0.7 um, fingers near 1 um). The
clamp is sized for 3.0 V: W 1.6 um, one finger, 3.99 uA at ss_cold, and
0.371 uA at 2.0 V and 102 nA at 1.8 V at ff_hot (runs/clamp_iv.txt). If the
pre-bias at ss_cold stays at 0.26 V (chain 0.93 uA), W 0.85 um meets both.


4. Multiplier
=============

4.1 Rail current short of the row
---------------------------------

The first stage (rectifiers 32u/0.13u, 0.25 pF pre-bias capacitors charged
through 1 MOhm) delivered 0.037 uA into 0.4 V at 200 mV at tt and 0.0004 uA
at ss_cold (rail04, schematic), against 0.4 uA. At 200 mV the stage's own
pumping node offers a charge peak of about 0.24 V, and the subthreshold
charging diode loses about 0.13 V of it, so the pre-bias reached only about
0.10 V, while the rectifiers needed about 0.18 V at tt and 0.3 V at ss_cold.
Three attempts followed, each run on the four-stage chain or one stage with
the pre-bias held at its balance and an ideal 200 mV sine at rfin (scratch
runs, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Balanced pre-bias, tt / ss_cold / ff_hot
     - Current into 0.4 V, tt / ss_cold / ff_hot
   * - 1
     - Longer and wider rectifiers (L 0.13 to 0.5 um, W 32 to 256 um swept,
       128u/0.3u kept), coupling capacitor 2.4 pF
     - 0.102 / 0.078 / 0.096 V
     - about 0.21 / 0.007 / 2.4 uA for one stage, the chain about 0.6 of it
   * - 2
     - Stronger pre-bias source (charging diodes of 4 to 16 um, 0.5 to 1 pF
       capacitors, no limiter), and a two-diode doubler
     - 0.141 / 0.122 / 0.144 V, doubler 0.177 / 0.144 / 0.186 V
     - about 0.68 / 0.03 / 6 uA for one stage, but ff_hot then breaks the
       rule of 0.2 V below the rectifier's threshold, and at 3.0 V the
       pre-bias reached 0.45 V
   * - 3 (kept)
     - Rectifiers 128u/0.2u, stage capacitor 1.5 pF, short-channel bleeder,
       2 MOhm charge resistor, peak limiter returning to the pumping node
     - 0.128 / 0.133 / 0.095 V
     - 0.262 / 0.022 / 1.50 uA for the chain

An unloaded half-wave peak detector built of the same LV devices reaches
about 0.18 V at ss_cold, and the gate leakage of the wide rectifier pulls it
to 0.12 to 0.15 V. Any pre-bias source and limiter built of these devices
track each other, so ss_cold ends only about 0.035 V above ff_hot, where the
safety rule allows about 0.12 V. By this analysis the row stays out of reach
at ss_cold by about 20 times with the specified pre-bias, and short at tt.

The 0.0004 uA at ss_cold above, and the -0.020 uA that rail04 printed at
ss_cold in the first circuit's CI run, came from runs made before a run
failed on an operating-point fallback (1.8). The rail04 run at ss_cold had
in fact started from a transient solution with its pre-bias near 0 V, so
those two figures do not describe the preset circuit. The attempts in the
table were scratch runs of the chain alone, with no detector, and are not
affected.

4.2 Stage nodes carrying the carrier
------------------------------------

With a 0.4 pF stage capacitor the stage nodes reached ground only through
the series stack of stage capacitors, and the wide rectifiers coupled 74 mV
of carrier onto the middle node. A 1.5 pF stage capacitor brought that to
30 mV and raised the chain current by about 1.5 times at the same pre-bias.

4.3 Pre-bias runaway and a drain at 3.0 V
-----------------------------------------

An unrestricted charging diode drove the pre-bias to 0.44 V at a 3.0 V rail
and 600 mV, far past the rectifier threshold. The 2 MOhm resistors and the
peak limiters hold it near 0.05 V there. A first limiter from the stage top
to the gate node formed a DC path through the charge resistor that sank
about 0.36 uA a stage at 3.0 V, and was removed.

4.4 Multiplier sinking at 3.0 V
-------------------------------

At a held 3.0 V rail and 600 mV the multiplier sinks about 0.2 uA (rail30,
tt). The diode-gated chain only just reaches 3.0 V, and each pre-bias
network returns about 0.1 uA backwards across its rectifier there. The row
mult_delivers_30 and the clamp_open fault stay open on this.

4.5 Planted pre-bias fault not caught
-------------------------------------

The planted fault reverses the diode that charges the pre-bias of M2 in
every stage, so that it would charge the gate towards the pumping node's
positive peak. At 200 mV that peak lies less than the diode's threshold
above the cathode, so the reversed diode still leaves the gate below it,
and the chain keeps most of its gain. The pre-bias search of the rail
benches does not resolve the flat 200 mV balance either. On patched and
clean copies the prebias bench at tt gave a gain of 22 with the fault and
14 without (schematic), both far above 1.3, so the fault stays listed as not
caught.

4.6 No start-up at ss_cold
--------------------------

The earlier version of this note rested on a run whose operating point had
fallen back to a transient start from a 0.004 V rail, and is replaced.
At ss_cold the held macro takes current at every rail where the tag load
is connected (1.61 uA at 1.7 V), and delivers 0.76 uA at 1.3 V with the
switch open, so no steady state exists with the tag on. From the 0.7 V
preset the pin amplitude sags to about 450 mV, the pre-bias starts at 0 V,
and the rail rises only about 10 mV/us. The rising threshold of 1.558 V
would be reached after roughly 100 us, some 90,000 carrier cycles, far
beyond any run that CI can afford, so the ss_cold run is bounded at 3,000
cycles and prints the extrapolated wake. The function, one_wake and
hold_margin rows stay open at ss_cold on the multiplier's current.
Fixed by the ladder stage (4.10): at ss_cold the held macro now delivers
into a 1.633 V rail with the tag on, and whole wakes at 9.74 us with
1.542 V on the tag and 0.032 V of hold margin (signoff sim, schematic).
The run needs 10,000 cycles there.

4.7 Charge-pump pre-bias short at ss_cold
-----------------------------------------

A pump from the carrier (24 fF, three 8u/0.2u diodes stepping twice below
lo) with 1u/0.2u limiters reached at most about 0.28 V for M1 and 0.25 V
for M2 unloaded at ss_cold, against 0.35 V (runs/prebias_source.txt). Each
step loses about 0.09 V. At the 0.3 nA balance current that the limiters
carry, each diode needs about 0.17 V of forward peak, more than the swing
allows, so in the chain the pump node sat at lo and the pre-bias fell to
about 0.1 V (runs/prebias_network.txt), below the first circuit's. The
variant is not kept, and the first circuit's stage stayed in the sources until 4.10.
Not fixed: the balance current, the unloaded level and the 600 mV bound
were not met together with LV MOS diodes at 200 mV in this attempt.

4.8 Two-step ladder: strong at 200 mV, sinking at 3.0 V
--------------------------------------------------------

The second attempt pumps each gate one step further through a rung a1 on
the pumping node (ga into gb, gb into a1, a1 out to lo through a bypassed
2.2 MOhm resistor), with 0.15u/1u limiters and swing clamps
(runs/prebias_ladder.txt). Unloaded it settles near 0.255 and 0.24 V at
ss_cold, short of 0.35 V. With its limiters the one-stage balance lies
near 0.21, 0.22 and 0.19 V at tt, ss_cold and ff_hot, and the chain gives
1.21 uA into 0.4 V at tt and 0.133 uA at ss_cold from presets next to that
balance, three times the row at tt and a third of it at ss_cold, but neither the bracketing search nor the presets record was run to a
resolved balance with its twelve coupled holds. At 3.0 V and 600 mV each
stage sinks 0.40 to 0.52 uA through its networks, twice the first circuit's
backward current, so mult_delivers_30 and the dropout row would be further
from their limits. The ladder is not kept in the sources.

Three things were learnt on the way. A single 32 um finger passes a fifth
of the current of four 8 um fingers at 900 MHz, so every pumping diode is
split into fingers of 8 um at most. A resistor between a pumping diode and
the node that it charges lets the diode's far end follow the swing through
the diode's own capacitance, so the first circuit's charging diode (M3,
whose node na has 21 fF to ground against about 100 fF to ga) sees only
about a fifth of the swing; the resistor must sit on a node bypassed to its
DC reference. And behind 1 MOhm a held gate node settles with about 0.6 to
0.8 us, so a 240-cycle search run reads about 60% of its settled current.

4.9 Why the pre-bias does not follow the threshold
--------------------------------------------------

At 200 mV every device of the pre-bias networks and the rectifiers runs in
subthreshold, where each current is a device constant times an exponential
of its voltages. A shift of every LV threshold by the same amount scales
all of these constants together, and Kirchhoff's current law then holds
with every node voltage unchanged. A network built only of the
rectifier's own device type, whatever its limiter, therefore gives almost
the same pre-bias at every corner: 0.21, 0.22 and 0.19 V for the ladder,
and 0.128, 0.133 and 0.095 V for the first circuit (4.1). The rectifiers
need about 0.23 V at ss_cold and at most 0.14 V at ff_hot, so no such
network meets the current at ss_cold and the 0.2 V headroom at ff_hot
together. The same scaling multiplies the limiter current by about 28
from ss_cold to tt and by about 700 to ff_hot, so 0.3 nA at ss_cold means
about 0.2 uA a network at ff_hot, which the chain cannot give. The
following attempt needs an element that does not scale with the
threshold: a resistor, a capacitor sized for the charge per cycle, or a
device type with a different threshold.

4.10 Ladder ending at the stage's top (kept)
--------------------------------------------

The third attempt keeps the ladder of 4.8 but lets the rung a1 out to the
stage's top hi, through the bypassed 2.2 MOhm resistor, instead of to lo,
and drops the swing clamp of ga (runs/prebias_ladder.txt, section 5). The
charge of M1's limiter then flows from p to hi, forwards across M2, and
that of M2's limiter from hi back to hi, so at 3.0 V and 600 mV one stage
delivers +20 nA to +1.1 uA at tt with its networks fitted, where the exit
to lo sank 0.45 uA. The price is the rung's level: a1 can only sit as far
below p as p's peak rises above hi, about 0.04 V at 200 mV, so the one-stage
balance at 200 mV falls to about 0.175 / 0.16 V at tt (0.21 / 0.22 V with
the exit to lo). The macro now wakes at every corner in whole: pg rises at
6.36 us at tt and 0.75 us at ff_hot, and the rail at ss_cold climbs about
0.1 V/us, so that pg rises at 9.74 us (4.6). Not fixed: the twelve holds
of rail04 are coupled through the chain's stage nodes, and the bracketing
search has not yet resolved them (2.11), so rail_current has no figure;
under 4.9 ss_cold stays short. In the chain, a node held alone near its
one-stage balance still drew more charge the higher it was held at tt and
ss_cold (pa2 at tt +7 pA at 180.8 mV and +756 pA at 193.7 mV), so the
chain's balance there lies away from the one-stage estimate. Those held
runs had not settled (2.12).

4.11 Ladder stage short of the rail current at tt
-------------------------------------------------

From the search's best point at tt (every held pre-bias current under
7.5 pA), a free run of 20,000 cycles delivered 0.345 uA into the held
0.4 V rail at 200 mV, against the 0.4 uA of rail_current, with the
pre-bias at about 0.17 V (pa) and 0.135 to 0.163 V (pb) and steady within
0.4 mV over 22 us (runs/held_settling.txt, section 4; schematic, not a
bracketed figure). The ladder ending at hi (4.10) thus misses the row at
tt by about 14 %, where the ladder ending at lo had given 1.21 uA from a
free run near its one-stage balance (4.8) but sank 0.45 uA at 3.0 V. Not
fixed yet; the row stays pending with this figure.

4.12 Drawn core short of the schematic's rail current
------------------------------------------------------

On its own extraction (Magic's 963.3 fF and 530.0 fF of n-well junction
in 20 wells), the drawn core bracketed every pre-bias node at tt to 1 mV,
every bracket end holding under 8 pA, and delivered 0.236 uA into the held
0.4 V rail at 200 mV (signoff sim signoff/mult.toml core04 --corner tt,
extracted, final run at 199.98 mV). The schematic chain gives 0.366 uA at
the same point (2.13), and rail_current asks 0.4 uA. The extracted
balance sits 7 to 10 mV lower on every pre-bias node than the
schematic's (pa 157 to 164 mV against 167 to 172 mV, pb 130 to 158 mV
against 135 to 163 mV), and the chain's input capacitance rose from
775 fF to 1058 fF. Per stage the pumping node p carries about 31 fF of
wiring to the substrate, 38 fF of n-well junction and 40 fF of coupling
to the stage nodes beside it, and each gate node ga about 13 fF to the
substrate, against the schematic's estimated 50 fF on p and 2 fF on ga.
R1 extracts as 686 um of rhigh, within 1.5 % of the schematic's
meander. At ff_hot the drawn core bracketed its balance and delivered
1.714 uA (the same command at ff_hot, final run at 199.99 mV). At ss_cold
two searches found no balance. With pa at 157 to 166 mV the held
pre-bias currents lie between -3 and +8 pA, but 2 mV on pa2 moves its
held current by only 0.27 pA, so a Newton step throws pa2 some 47 mV up and the bracket that
follows shows no stable sign change (the same command at ss_cold, from a
start moved off the tt balance by the schematic's corner shifts and then
from the first search's best point). So small a slope says that the
limiters of the rectifier's own device type conduct almost nothing there,
as 4.9 found on the schematic. Not fixed: the row already has its three attempts (4.7,
4.8, 4.10) and stays pending with 0.236 uA at tt.

4.13 Dickson model far above the drawn multiplier
-------------------------------------------------

The Dickson model fitted on held runs of one schematic stage between ideal
lo and hi rails gave 1.010 uA into 0.4 V at 200 mV at tt, against the
0.236 uA of the core04 search on the extracted multiplier, an err_pct of
328 % against the 15 % of model_agreement. Two causes were found. The
chain's inner nodes n1 to n3 swing in phase with rfin at 0.136 to 0.178 of
its amplitude, which held rails do not, so the rectifiers of the chain see
a smaller swing and the pre-bias settles lower (pa 0.157 to 0.164 V against
0.187 V). The schematic stage also lacks the drawn parasitics, which take
the schematic chain's 0.366 uA down to 0.236 uA.

The second fit is made on the drawn stage, extracted alone as stage_drawn
by the same script as mult, and each held stage has the rest of the chain
at its open port, as a capacitance to a share of the carrier derived from
the stage's own port admittances (about 0.78 to 0.95 pF to 0.28 to 0.31 of
the carrier). A linear chain of that stage gives the inner nodes' swing of
the extracted chain to 0.001. The held first stage balances near the
chain's first one (pa 0.165 against 0.157 V), and the held last stage
delivers the chain's current at 0.128 V, where the chain's last stage
takes 0.127 V. The model still misses: the fit gives Vth 0.114 V, Rs
26.5 kOhm and 0.525 uA at tt, err_pct 123 % (model bench, signoff sim
at tt, extracted stage and multiplier). The fit at lo 0 V and 0.3 V sees
only the first and last stages, while stages 2 and 3, with both ports
inside the chain, deliver the same current at about 0.08 V against 0.11
to 0.13 V. Not fixed. The next step is an inner stage for the runs at
lo 0.3 V, and the row stays pending (runs/model_fit.txt, attempt 2).

The third fit runs stage 3 of the chain at lo 0.3 V in place of the last
stage, with stages 1 and 2 beside its lo and stage 4 beside its hi, both
derived from the stage's port admittances. The held inner stage balances
next to the chain's inner stages and delivers the chain's 0.236 uA at
0.078 V, where stages 2 and 3 take 0.078 and 0.085 V. One line through the
first and inner stages gives a negative Rs, so the model now takes a Vth
for each of the two places and one Rs for both, and its Vth is their mean,
the end and inner stages weighted equally as in the chain. The fit gives
Vth 0.0941 V and Rs 139.6 kOhm, and the model gives 0.242 uA against
0.235 uA for the extracted multiplier at tt, an err_pct of 2.8 % (model
bench at tt, extracted stage and multiplier). The figure rests on the
equal weights and on the shared Rs, which is the inner stage's slope. The
other corners were not run, so the row stays pending (Dickson model
fitted on one stage, against the chain, attempt 3).

In the CI run of 7c2305e the same bench gave no figure. At tt an EMF probe
run of the inner stage at 0.08 V stopped at its first step (timestep too
small at blw, the node between the lo side's capacitor and its share of
the carrier). The fit's own run outside CI had passed that point; what
differs between the two runs was not traced. At ss_cold and ff_hot, where the stage decks hold no presets, the first
stage run moved by 1.1 and 1.4 nA between its last two windows and the
search ended there. Starting the inner stage's ports at their held values
and its shares at zero got past that probe, but the next point stopped at
its source (timestep too small at xsrc.mid; local branch inner-ic, a
`signoff sim` of model at tt). Not fixed: the inner stage's start needs a
state that the operating point can reach at every probe.

4.14 No start-up at ss_cold on the drawn core
---------------------------------------------

With the multiplier simulated from the drawn core's extraction, whole at
ss_cold ran its 10,000 cycles (11.1 us) from 0.7 V without a pg edge. The
rail reached 1.012 V and was still climbing 33 mV/us, so it would cross
the 1.558 V rising threshold at about 28 us (CI run of c4f79d9, extracted
multiplier, schematic clamp, detector and switch). On the schematic chain
pg rose at 9.7 us there (4.6). The drawn core delivers about a third less
current than the schematic (4.12), and at ss_cold the rail charges through
that shortfall. At ff_hot whole still starts up and gives 1.347 V on the
tag with 0.090 V of hold margin. Not fixed: function, one_wake and
hold_margin stay pending at ss_cold. A run long enough to show the
start-up would take about three times as long as the present one.

Started 0.25 V under the threshold (2.16), whole at ss_cold shows the
start-up and what follows it. pg rose at 7.24 us at a rail of about
1.57 V, the tag load took the rail down to 1.485 V, and the rail then held
near 1.49 V for about 1 us before it declined under the tag's 1 MOhm and
reached the 1.460 V falling threshold, where pg fell at 9.63 us
(hold_margin -0.0096 V, two pg edges; same run as 2.16). At 600 mV and
ss_cold the drawn chain cannot hold the tag load above the falling
threshold, so the macro would wake and sleep in turn. That corner now runs
its full 10,000 cycles, so that the window shows the tag after pg falls.
The start is pessimistic at this corner. M1's pre-bias (pa) charges at
only about 7 mV/us at 600 mV and ss_cold, from 15 mV at 0.5 us to 80 mV
at 9.5 us, while pb settles near 125 to 145 mV within 2 us, so pa at the
wake is well below what it would have reached in the 28 us of a start from
0.7 V. After the wake the pin amplitude falls from 615 to 597 mV as the
chain's load rises, and the rail follows it down.
In the CI run of 7c2305e the same bench held at ss_cold. Its levelling
ended at a held rail of 1.531 V with a 1 % higher EMF (104.1 against
103.0 mV), pg rose at 6.94 us, and the rail stayed 0.016 V above the
falling threshold to the end of the 10,000 cycles, with one pg edge and
1.491 V on the tag. function, one_wake and hold_margin were met at every
corner there and left the pending list, but the start-up at ss_cold is
marginal: 1 % of carrier decides whether the tag keeps its rail.
Not fixed: the chain's current there, or a detector hysteresis that lets
the rail settle lower while pg_fall still holds at ff_hot (0.924 V over
mismatch against 0.9 V), is needed.

5. Leakage and dropout
======================

5.1 Leakage split into its parts
--------------------------------

The leak bench prints the multiplier, clamp and pd pull-down currents from
a copy of the macro with 0 V ammeters in the same run, and fails above 3 %
disagreement with the product. At 1.8 V, 70 C and ff the macro drew
1643 nA: pull-down 1062 nA, multiplier 479 nA, clamp 102 nA (signoff sim
leak, schematic, before the pull-down change of 1.9). The multiplier figure
is far above the 38 nA that the budget took, because the pre-bias networks
leave the gates below their cathodes after the rail ramps.
With the ladder stage (4.10) and the gated pull-down the macro draws
140.0 nA there: multiplier 37.1 nA, clamp 102.5 nA, pull-down under 1 pA
(leak, CI run of f91d785). The clamp is now the largest part.

5.2 Pre-bias search and held-current check at 600 mV
----------------------------------------------------

At 600 mV the networks conduct 130 to 450 nS near their balance, against
the 10 nS designed at 200 mV. A first search step taken at 10 nS
overshot by tens of millivolts and the eight coupled nodes then failed the
noise check (dropout at ss_cold), and a 1 mV bracket at that slope passes
up to 450 pA, far above the 10 pA held limit (runs/dropout.txt). The
search now probes the slope with its first step and moves the worse end of
a narrow bracket in until it passes less than 10 pA.

On the drawn core no search at 600 mV was resolved at any corner (rail30
and dropout in the CI run of c4f79d9, eight rounds each). Their runs had
not settled. Between the last two 100-cycle windows of the first 300-cycle
search run, a held rung or pre-bias current moved by 42 to 110 nA at
600 mV, against 75 to 252 pA for rail04 at 200 mV, and in a later run of
rail30 at tt the stage currents swung by about 100 nA from one window to
the next. Presets taken from the end of free runs of 9,000 cycles at
600 mV (tt and ss_cold) brought the stage currents of the first run from
tens of nA to 1 to 4 nA, but rail30 at tt was still not resolved in eight
rounds (`signoff sim signoff/cherect.toml rail30 --corner tt`, 11.7
minutes). A search now ends after its first run when a held pre-bias or
rung current moves by more than 1 nA between those windows, so that it
does not spend its rounds on a transient. A 1,500-cycle copy of that first
run settled with a time constant of about 150 cycles, to below 10 pA from
one window to the next after 1,000 cycles (runs/held_settling.txt,
section 7), so search runs of about 1,000 cycles at 600 mV should settle.
Not fixed: clamp_hold, mult_delivers_30, lv_stress, prebias_headroom_high
and dropout_reverse stay pending.

5.3 Slow exit nodes in the search runs at 600 mV
-------------------------------------------------

Under the search tolerances of 2.17 the first search run of rail30 at tt
still moved a pre-bias current by 1.6 nA between its last two windows, and
the search stopped there. Two slow parts were found. The L-match rings up
over about 60 cycles from a quiet start, and the exit node k of each stage,
which peak-detects a1 through M5 and lets go through R1 (2.2 MOhm), follows
a change of a1 over hundreds of cycles while a rung current moves by 2 to
3 nA per mV of k.

Decks that start the match with a 100 ps current pulse at the first peak
of the steady carrier (its size following the EMF, size and phase taken
from a held run) and hold k1 to k4 as stage nodes in the search runs were
tried on rail30, rail30_mult and dropout. The first search run of rail30
at tt then moved by 54 to 69 pA, and a held run of dropout at tt by 2 pA.
The search of rail30 at tt still ended without a balance after eight
rounds (`signoff sim signoff/cherect.toml rail30 --corner tt`, 14.7
minutes, extracted multiplier with the schematic clamp and detector). Its
best run had the rung currents within 0.24 nA, but the pa currents stayed
at -0.2 to -0.33 nA. The pa nodes restore at only 1 to 4 pA/mV there, and
with every pa hold lowered their currents changed sign only 120 to 160 mV
below the presets, in runs that had not settled. From its best run as the
preset, the search alternated between joint steps, which left pb and wa
within 0.74 nA but the k currents at 8 to 15 nA, and steps of the stage
holds alone, which set k and took wa back to -6 to -10 nA. The dropout
search at tt stopped in its first round, where one Jacobian run cut steps
at the carrier's peaks and failed the grid check of 2.13, and at 100
points a cycle its first run stopped at the kick.

These decks were not merged. With them each 600 mV search runs its eight
rounds at every corner and still gives no figure, which would add about
15 minutes a search to CI, while the decks in the tree stop after their
first run. Not fixed: a start near the pa balance, a place for k beside
the rung holds in the search (k held against a1 like a rung failed the
settle check of its first run), a dropout search run that keeps the time
grid, and kick, lag and k presets at ss_cold and ff_hot. clamp_hold,
mult_delivers_30, lv_stress, prebias_headroom_high and dropout_reverse
stay pending.
