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
at a low rail. Hysteresis is now a change of the sink (extra segments in
series once pg is high), which cannot hold pg up by itself.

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
