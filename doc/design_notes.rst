Design notes
============

Each entry records a failure met while jorldo was built: what failed, its
cause, the fix and the run that showed it. Runs are ``signoff sim`` of the
named bench and corner unless a copy of a deck is named. Earlier entries keep
the figures of their own round, so a later change can move them.

Headroom
--------

Fold node collapsed at the first operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first headroom run (tt, 5 mA) settled with VOUT at 0.21 V. The hv fold
sink needed about 0.2 V of VDSsat under a fold node at 0.17 V, fell into
triode and left node a without drive. The sink is now an lv NMOS near weak
inversion with its own reference.

Follower in triode at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 10u/0.13u shunt, x sat at 0.66 V at slow_cold and left the lv
follower 60 mV of VSD under a pass gate at 0.72 V. A wider shunt puts x at
0.58 V there. The shunt was later cut back to 32u (below) to lift x at
fast_hot.

Fold level against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold and 5 mA node a sits at 0.20 V, which must hold the VDSsat of
the common-gate device M3 and of the fold sink. At fast_hot the sink needs
4 kT/q (0.15 V). A resistor under the M3 bias diode gave a fold level that
did not track temperature (headroom margin -36 mV at slow_cold on the first
cut). The bias diode M5 now runs at a higher current density than M3, so the
fold level is the difference of two gate voltages in weak inversion (0.097,
0.132 and 0.169 V at slow_cold, tt and fast_hot, headroom). A 2.5u/1u diode
lost its margin once M3 and the sink had 8 um fingers, and 3u/1u put the
sink into triode. The lower fold costs 5 mV of undershoot at slow_cold.

Follower over its rating at fast_hot with no load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no load at fast_hot the pass gate sits near 1.65 V and x at the shunt's
threshold, so the follower saw 1.3226 V (headroom, fast_hot). A 32u shunt
instead of 40u lifts x by a few millivolts and gives 1.320 V, at the cost of
1 mV of headroom margin at slow_cold (4.0 mV). This is sizing at one corner,
and the power-stage section below replaces it with a bound by the circuit.

Loops
-----

Inner loop unstable at 5 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 12 kohm node-a load and a 200 um follower the inner margin was -24
degrees at tt and 5 mA (loop). The pole at node a, loaded by about 150 fF,
sat near the crossover. An 8 kohm load, a 100 um follower and a 0.5 pF
capacitor from VOUT to the fold node (C5) gave 55 degrees, but the lower
gain raised the undershoot to 191 mV.

Outer loop too fast at light load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With C1 at 5 pF the outer crossover (2.5 MHz) met the inner one at 0.1 mA
and the outer margin fell to 22 degrees. C1 at 15 pF puts the outer
crossover near 0.9 MHz (80 degrees), and ten clock cycles of a SAR bit are
still five outer time constants.

Loop gain with reverse transmission
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first loop bench combined the voltage of one run with the current of
the other, which is exact only when nothing returns across the break. The
pass device's gate-drain capacitance does return VOUT to the gate, so the
bench now uses all four quantities of the two runs (Tian et al., "Striving
for small-signal stability", IEEE Circuits and Devices Magazine, 2001). On a
test loop with a 20 mS reverse path the two-quantity form was off by about
3 times.

Load-adaptive node-a gain
~~~~~~~~~~~~~~~~~~~~~~~~~

The 191 mV droop came from a fast gain of 1.6 to the pass gate, so M1 cut off
before node a had moved the 0.28 V that the gate needs from 0.1 to 5 mA. A
pass replica (M20, 32u/0.45u, 1/125 of the pass width) now feeds node a, so
a conductance that grows with the load sets node a's gain: high at light
load, lower at 5 mA where the inner crossover would run too fast. M21 on vbp
caps the replica current at 50 uA. Without the cap, the gate fell at the end
of boot, the replica held node a at the top, the follower cut off and VOUT
settled at 1.12 V. A 30 kohm node-a load kept a 2 MHz limit cycle after a
wake-up into 5 mA (seen only from a start with uic). The replica width sets
the inner margin at 5 mA (22, 46 and 55 degrees with 13u, 24u and 32u). The
undershoot fell to 79.4, 79.0 and 90.4 mV (loadstep, schematic).

Normally-off droop path, the candidate that lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The competing fix kept the first cut's node-a gain and added two paths that
rest at DC: a capacitive sense of VOUT driving current into x on a droop,
and a second sense lifting the pass gate on a rise. It gave 98.1, 75.9 and
130.7 mV of undershoot at tt, slow_cold and fast_hot, a release peak of
1.338 V at fast_hot, 45 degrees of inner margin at 5 mA (43 at slow_cold)
and 284 uA of Iq, against 79.4, 79.0 and 90.4 mV, 1.283 V, 55 degrees and
254 uA for the replica (loadstep, loop and iq on each branch). Its first
version with a comparator on the sense node rang between 0.85 and 1.70 V,
because a delayed on-off path around two integrating nodes oscillates.

Follower loop damping
~~~~~~~~~~~~~~~~~~~~~

The follower's own loop (broken from x to the shunt gate, pm_ssf) gave 35
degrees with no load and 4 degrees at 5 mA on the first cut (tt), because the
pass gate and x are two integrators inside it. A series RC from x to ground
(R1, rppd, with C4, cap_cmim) makes x resistive above its zero. 5 kohm and
2 pF gave 69 and 35 degrees but cut the inner margin at 5 mA to 41.6 degrees
at fast_hot, since a lower impedance at x drives the gate less stiffly near
the inner crossover. The kept 20 kohm and 2 pF give about 52 degrees with no
load and 22 to 35 degrees at 5 mA. The loop bench first printed 382.9
degrees for the 5 mA margin, which the row read as met, because the phase
was unwrapped past +180 degrees. Every margin is now folded into one turn,
and a test holds an inverted loop whose unfolded margin would read 199
degrees.

Follower loop at 5 mA, second round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 5 mA the follower loop gain has a sharp peak near 30 MHz, the inner loop
closing through node a and the follower's source while x is held. Follower
current, damping at x, follower and shunt width and the replica width each
moved the margin by at most 8 degrees (copy of the loop deck, tt, 5 mA,
22.8 degrees unchanged). Only an RC from node a to ground removed the peak
(56 and 58 degrees at slow_cold and fast_hot), but it halved the inner
crossover, left 39.9 degrees of inner margin at fast_hot and raised the
undershoot from 78.9 to 126.3 mV (loadstep, tt). A sweep of both dampings
at fast_hot found no setting with both margins at 45 degrees.

Follower loop at 5 mA, third round
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An 8-pole fit of the closed regulator's responses to current injected into x
and into the gate (schematic, 5 mA) places a pole pair at 131 MHz (tt) and
120 MHz (fast_hot), both with Q 2.1, at the follower crossover. The 30 MHz
peak of the follower loop gain is a pair of the regulator with x held, which
is unstable by itself, so the follower loop must keep its gain above unity
through 30 MHz and its margin at the crossover is the damping of the
131 MHz pair. C5 costs part of it (27.0 degrees with 0.5 pF against 21.2
with 3 pF).

A shunt lead (a resistor between the shunt's source and the limit node, with
a capacitor from the source to ground) degenerates the shunt below its zero
and adds phase at the follower crossover. With 1 kohm, 3 pF and C5 at 1.5 pF
(candidate C, with a 36u replica) the margins met 45 degrees at every corner
and load on copies with a 2 ns optran step (follower 49.2 to 80.5 degrees,
inner 45.6 to 80.9 degrees). It lost on the load step at slow_cold, 189.2 mV
against 81.5 mV, because the lead's DC drop lifts x where rppd is highest
and the gate lowest, and takes the follower's VSD. Capacitors between node a,
x and the gate either coupled x into node a or lost the inner margin.

Extracted undershoot at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 0.5 pF C5 the extracted core drooped 104.8 mV at fast_hot against
90.0 mV on the schematic. Each nanosecond of inner-loop delay costs about
15 mV at the end of the 20 ns edge, and node a's 85 fF of wiring (most of it
the Metal4 trunk between the FVF and follower rows) carried most of the gap
(96.9 mV with node a's wiring removed from a copy). C5 at 3 pF carries the
droop straight into the fold node and gave 87.5 mV and 53.8 degrees of
inner margin at 5 mA, at the cost of the follower margin at 5 mA (16.6 to
9.3 degrees).

Wake-up, enable and shutdown
----------------------------

Wake-up overshoot to 1.79 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wake-up at tt rose to 1.79 V when boot fell. The amplifier slewed
set faster than the boot-limited pass gate let VOUT follow, so M1 turned off
and set wound up. When the limiter let go, the shunt pulled the gate down
hard. C2 at 40 pF instead of 10 pF slows set during boot, and the limiter now
carries 50 uA more than the pull-up, so the gate follows M1 (VOUT peak
1.201 V, startup, tt).

C2 loaded set through its plate resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first one-shot held C2's plate at ground through 2 Mohm while boot was
low, which put 2 Mohm across the amplifier's output above 2 kHz. An lv
switch now shorts C2 while boot is low.

Enable sequencing
~~~~~~~~~~~~~~~~~

The regulator starts only when EN is high and VIN is good. jorldo_vinok
compares 0.8 x VIN with VREF and gives ``on`` (EN, VIN good and a
bias-ready delay of 0.28 to 0.47 us), ``run`` and ``runb`` (``on`` shifted
to VIN, which drive the clamps of the pass gate, node a and x) and ``runl``
(a level-down of ``run`` that drives the shunt cascode and the limiter's gate
mux). The bias mirror runs from EN alone, so the monitor has its tail
current while VIN rises. These failures shaped it:

* A 0.3u/10u pull-up on the monitor's output moved the rising trip to
  1.613 V and the hysteresis to 95 mV (vinok, tt). A 0.15u/50u device and a
  divider of 8, 30 and 3 units give 1.552 and 1.502 V.
* Grounding the divider tap with a short device dipped VREF by 89 mV at the
  falling EN edge. 200 kohm of rppd in series with the VREF-side gate keeps
  the kick at 5.5 to 7.1 mV.
* A runl from an RC delay of about 50 ns let the x clamp pull x to vlogic
  while the shunt cascode was still closed, so VOUT rose to 1.796 V on an EN
  gap (startup, tt). runl now lags run by its level shifter and two
  inverters only.
* After a 0.1 us EN gap the monitor kept its decision and ``on`` rose while
  vbn was still near 0 V. The bias-ready delay now holds ``on`` back.
* With its output on the tap side, the monitor read VIN good at 0.73 V on a
  VIN ramp at fast_hot, where the PMOS mirror cannot conduct yet. The
  output now sits on the VREF side of the pair.
* Between EN and ``on`` the fold sink already pulled node a to 1.39 V, so x
  rose to 1.95 V and VOUT peaked at 1.41 V at fast_hot. An hv NMOS grounds
  the common-gate bias while runb is high.

Shutdown clamps
~~~~~~~~~~~~~~~

The first clamp on x, an hv NMOS follower from VIN, could only source
current, so the follower's leakage charged x to VIN, 1.8 V across the lv
shunt's gate. An hv PMOS from vlogic replaced it, and fed 789 uA from vlogic
into VIN when VIN was absent (shutdown, fast_hot). x is now clamped by an hv
NMOS from vlogic with its gate on runb (2 nA with VIN at 0 V). With EN low
the VREF-side swap switch fed 9 to 12 uA from VREF into the VOUT-side
n-wells, and the discharged rail rested at 0.3 V. NAND gates with cmp_en now
open the VREF-side switches whenever the comparator is off (0.13 nA from
VREF at tt).

Wake-up stress of the power stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Short copies of the startup deck (3 us, 1 ns steps) show every lv pair over
1.32 V at the wake-up in the first 100 ns after ``on``. x and node a are
each damped by 20 kohm in series with a large capacitor, so for tens of
nanoseconds they move as 20 kohm nodes, and a current step of 40 to 80 uA
moves them by 0.8 to 1.6 V. ``on`` releases the x clamp, the node-a clamp and
the common-gate bias within a few nanoseconds of each other. At tt the sink
pulls x to 0.22 V while node a is still at 1.54 V (follower 1.57 V), then
node a falls, the follower turns hard on and lifts x to 1.62 V onto the
shunt's gate. At fast_hot the same steps come earlier and node a then
overshoots the gate, so the follower sees 1.65 V at 87 ns. Holding x up
from vbp alone let the shunt pull the gate to 0.41 V and VOUT to 1.97 V.

These attempts failed on the short copies or on the benches:

* diodes across x's damping resistor, or from x to ground: once node a has
  fallen the follower sources more than they sink below 1.3 V (follower
  1.75 and 1.69 V at fast_hot);
* an lv PMOS cascode under the follower, its gate an hv diode drop under
  the pass gate: the steady-state stress was solved (0.98 V at fast_hot)
  but the cascode node floated near 0.2 V at the wake-up edge (follower
  1.84 V at fast_hot), and its pole cut the follower margin at 5 mA to
  0.9 degrees at fast_hot;
* hv PMOS diodes across node a's damping resistor alone: the tt stress
  comes in the first 25 ns and stayed (follower 1.571 V, startup, tt).

The diodes across node a, an x clamp released about 100 ns after ``run``
through 100 kohm and 1 pF, and an hv PMOS that holds x near a threshold
while boot is high held the follower, the shunt and M1 at 1.31 V or less at
every corner on the sheets, but left the start-up switch at 1.348 V and the
swap switches at 1.322 V at fast_hot, where vlogic is 1.32 V. The power
stage section below takes it further.

Comparator and calibration
--------------------------

Latch nodes over the logic rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot the latch nodes rose to 1.417 V on a 1.32 V rail (comparator,
no mismatch). When the strobe falls, the node that regenerated low rises and
couples through the opposite latch NMOS into the node at the rail. When it
rises, the reset devices inject their channel charge. Wider reset devices
(1.426 V), a MIM on each latch node (1.381 V) and a 2 um equaliser
(1.445 V) made it worse or barely better. 0.5 um reset devices and a 0.5 um
equaliser give 1.376 V, and a 60 kohm rppd that slows the reset clock to
about 1 ns gives 1.324 V with an offset sigma of 3.57 mV over 15 samples at
tt. 150 kohm with 24 fF on each latch node reached 1.322 V but 4.45 mV of
sigma over 30 samples, because the reset devices are still partly on while
the pair integrates. A 54 fF MIM holds the tail at 1.22 V, where the cmp_en
edge had lifted it to 1.43 V.

Swap switches of unequal length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VREF-side swap switches leaked 0.22 uA from VREF at fast_hot with a
1.08 V rail (crossing fast_hot_low), because their gates sit only 0.12 V
under VREF. At 2u/0.26u they give 66 nA there. With the VOUT side still at
0.13 um the comparator then saw the same offset in both swap halves (-1.42
to -2.42 mV at the crossings), which the mean of the two searches cannot
cancel, and the wake-up ended on code 14 with 3.76 mV. Both sides at
2u/0.26u leave -0.42 mV, and the wake-up at tt ends on code 15 with 1.23 mV.

Planted comparator fault no longer caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault that grounds the comparator's tail gate was caught by the
mismatch wake-ups on the first drawn core (11.2 mV on sample 5). On the
changed circuit the five samples started within 1.4 mV, so a dead
comparator left every wake-up inside 6 mV. The startup bench now places a
source between VOUT and the sense input fb (a sense-line drop of
+-15 mV), and the fault aims at the -15 mV row, where it reads 16.26 mV.

Wake-up time that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench stopped at 26 us with EN at 1 us, and t_ready was taken
from the last rise of done and the last instant outside 1 %. Neither can lie
past the stop, so a rail that never settled read 25 us and met the limit.
The run now ends 30 us after EN, and t_ready is the last instant with done
low or VOUT outside 1 %, so such a rail reads 29.99 us.

Model and trim
--------------

Model fit
~~~~~~~~~

* A Sanathanan-Koerner fit of the three FVF paths ended with poles at 20 and
  225 MHz from every start and left A(s) 2 dB off at 1 MHz, because the
  2.6 dB step of the track near 0.5 MHz weighs little over a wide band. A
  grid search over natural frequency and damping finds the track pole at
  0.45 MHz and node a's pole at 28 to 34 MHz.
* With every numerator free the model's PSRR at 100 kHz was 45.3 dB against
  50.2 dB (tt). The supply reaches VOUT through a small difference of large
  gains, so each numerator's constant term is now held at the bench's value
  at 10 Hz (50.3 dB).
* Breaking the inner loop at the pass gate, as the loop bench does, changed
  the follower's output current from sweep to sweep, and the follower's gain
  read 9.8 dB at 316 MHz. A sweep of the load current leaves the pass gate
  as it is in the closed loop.
* With its supply path in the same search the follower's poles went to
  16 GHz. The follower now takes its denominator from its gain path alone,
  up to 180 MHz.
* An output-node term in set came out at -0.37 mS and left the model's pass
  current at no load at 18 nA, with a root at -7.6e4 /s. Without it the
  control device's 60 uA stays a minimum pass current.

Planted C1 fault and the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C1 drawn with 5 um squares left the fitted loop gain without a unity
crossing, so the bench stopped instead of giving a figure, which is no catch.
The fault draws 9 um squares (about 0.5 pF), which the transistors show
oscillating at 0.1 mA. With the reference mirror and the bias cell's
extraction in, the faulted block deck at tt no longer reached its operating
point at a 5 ns optran step (whole run on 07d4cb4). It now stops at the first
failed operating-point transient and runs again at 2 ns, and the fault reads
model_roots = 4 at every corner (whole run on 34aabf7).

Trim model
~~~~~~~~~~

* The first plant took all five steps at code 16, with bit 4 as the fall
  from 16 to 0, and missed the transistors by up to 1.33 mV at code 15
  (records/trim.toml). The bench now steps bits 0 to 3 up from 16 and down
  from 15, which leaves at most 0.014 mV at codes 12 to 20.
* Codes held 1 us failed the 0.05 mV settling check at code 24 (0.146 mV),
  and two samples of the first 200-sample record still gave 0.050 and
  0.066 mV with 1.2 to 1.6 us. The holds are now 1.4, 1.6 and 1.8 us.
* A 5 ns optran step stopped sample 113 with a time step too small. The
  bench's operating point now takes a 2 ns step, and the record on 28a3a05
  ran all 200 samples (worst trimmed error 2.610 mV).
* The stand-in regulator of the calibration bench drove VOUT through 1 ohm,
  which took 1 mV off every level against the 1.2 kohm load. It drives
  through 1 mohm.

Simulation
----------

Operating points of the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Newton, gmin and source stepping all failed on the whole circuit at
slow_cold. The startup and iq benches start from EN low, which converges, and
the others reach their operating point through a transient with EN high
(optran) with rshunt at 1 Tohm. A 1 mA sink in the startup bench pulled VOUT
to -1.3 V while the regulator was off, so the wake-up bench loads VOUT with
1.2 kohm. Magic flattens jorldo_core, so the benches probe the flattened
names on the extracted core, and the headroom bench, which needs device
parameters, runs the leaf sheets.

Time step too small at IREF
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some runs stopped in optran with "Timestep too small; trouble with node
iref". The node is only the first unknown in ngspice's list. The solution
turns to NaN everywhere in optran's first steps, where every source switches
on at once and the step grows towards 5 ns. A plain transient of the same
deck from zero runs through, ideal resistors in place of rppd do not help,
and a 2 ns optran step avoids it in every case tried, with the same end
point to 4 nV. An ideal 10 uA reference, which drove the 1 Tohm shunt until
the bias cell's enable latch gave iref a path, was one trigger, and every
deck now takes IREF from a 1:1 hv PMOS mirror with a compliance of 0.2 to
0.27 V (bench/iref_mirror.inc). A copy of the loop deck at reltol 1e-3 still
turns to NaN at fast_hot and 5 mA, so the case stays on the pending list.
Ramping the sources over 1 us of optran reached a wrong state (VOUT 1.143 V).

Dropout sweep stopped short
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first dropout bench lowered VIN only to 1.3 V, above the dropout at tt
and fast_hot, so its measures found nothing. VIN now falls to 1.15 V, and
the minimum VIN for a 6 mV drop at 1 mA is 1.224, 1.383 and 1.214 V.

Whole-run time
~~~~~~~~~~~~~~

The whole run grew to 35 and then 40 minutes on 8 cores as the drawn core,
the model and the benches of every state came in. The loop runs dominate,
because ngspice repeats the operating-point transient before every AC sweep
of a nonlinear circuit and Newton fails from the initial guess even at tt.
These changes took the time back without moving a figure: the loop's
operating point from 6 us (a 3 us transient gave 29.8 instead of 56.0
degrees of inner margin at tt and 5 mA, so it is not reached), the load
step's and trim span's from 12 us, one rejection sweep from one operating
point, a 1 mV comparator ramp, a 20 ns step cap on the wake-up and trim-span
transients, the model bench reading the transistors' PSRR from its own
block deck, and one wake-up instead of five for the comparator fault.
reltol 1e-3 in the loop bench and a 20 ns optran step both hit the NaN
above and were dropped.

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs each block's shortest bench at fast_hot_low (ff, 105 C,
1.62 V, vlogic 1.08 V), tt with the passives at their worst and best case,
and fast_cold (ff, -40 C, 1.98 V). Three misses came out of it. The
VREF-side swap switches leaked from VREF at fast_hot_low (above). The
amplifier keeps only 38.6 dB of DC gain at fast_hot_low, because its folding
cascodes leave saturation at 1.62 V when hot. The PSRR rows still hold there,
and the case is on the pending list. At fast_cold the follower margin at 5 mA
is 7.8 degrees, the lowest of any condition, and the load step is 61.7 mV
(73.9 mV with 1 ns edges).


An x level that follows the pass gate
-------------------------------------

The lv follower spans the pass gate minus x, and x used to sit at the
shunt's own threshold, so the span grew with the gate at light load and on
every release. In this candidate the shunt's gate is no longer x. A
resistor R4 joins x to the shunt's gate xs, and a long hv NMOS (M30) in
triode pulls xs to ground with a conductance that follows the pass gate.
The pair forms a divider, so x sits at the shunt's threshold times
(1 + G R4). At slow_cold and 5 mA the gate is at 0.72 V, M30 is off and x
stays where it was. At fast_hot with no load the gate is at 1.64 V and x
rises by 0.5 V. The divider keeps the follower loop's sign at every gate
level, because xs falls less than x rises. C7 across R4 passes the loops'
own band to the shunt, and R6 with C8 keeps the gate's fast signal off M30.
The shunt keeps its whole pull-down, since the divider sits on its gate and
not in its source.

The wake-up candidate of the sections "Node-a diodes, an attempt" and "x
hold and boot clamp" is drawn in the sheets unchanged. The start-up switch
and the swap switches, which passed the rating at fast_hot behind it, are
fixed in their own cells (see below).

.. list-table::
   :header-rows: 1

   * - Device
     - Type and size
     - Connection
     - Reason for the size
   * - M12, M13 (jorldo_fvf)
     - hv PMOS 8u/0.45u, each in its own n-well on its source
     - diodes both ways across Ra, node a to track
     - node a follows its own step at the wake-up without waiting on Cb;
       Ra carries no DC current, so the pair is off in regulation
   * - R3, C6 (jorldo_ssf)
     - rppd 0.5u/191.5u (about 100 kohm), cap_cmim 25.8 um square (about 1 pF)
     - runb to xhold, xhold to ground; the gate of the x clamp M15 moves
       from runb to xhold
     - the x clamp lets go about 100 ns after run, once node a has fallen
   * - M29 (jorldo_ssf)
     - hv PMOS 1u/0.45u
     - vin to xhold, gate on run
     - recharges xhold at once when run falls
   * - M28 (jorldo_ssf)
     - hv PMOS 30u/0.45u, one finger, n-well on x
     - x to ground, gate on bootb
     - holds x near an hv threshold while boot is high; three fingers
       stopped the operating point at fast_hot
   * - R4 (jorldo_ssf)
     - rppd 0.5u/143.6u (about 75 kohm)
     - x (the pin xg) to xs, the shunt's gate
     - 30 and 50 kohm left the release to no load at 1.50 and 1.38 V
       (fast_hot)
   * - C7 (jorldo_ssf)
     - cap_cmim 36.5 um square (about 2 pF)
     - across R4
     - 0.5 pF cost 2.5 degrees of inner margin at 5 mA
   * - M30 (jorldo_ssf)
     - hv NMOS 1u/4u
     - xs to ground, gate on shiftg
     - 7.9 uA at fast_hot with the gate at 1.64 V and 0.07 uA at slow_cold
       with the gate at 0.72 V (the device alone, drain at the shunt's
       threshold); at slow_cold and 5 mA each 0.1 uA of extra follower
       current takes about 0.3 mV from the FVF cascode's 4.1 mV
   * - R6, C8 (jorldo_ssf)
     - rppd 0.5u/191.5u (about 100 kohm), cap_cmim 11.5 um square (about 0.2 pF)
     - gate to shiftg, shiftg to ground
     - an 8 MHz low pass, below the inner loop's 40 to 60 MHz crossing at 5 mA
   * - M5 (jorldo_startup)
     - hv NMOS 2u/0.45u, was lv NMOS 1u/0.5u
     - plate to set, gate on bootb
     - see "Start-up and swap switches at fast_hot" below
   * - C5 (jorldo_startup)
     - cap_cmim 5.8 um square (about 50 fF)
     - bootb to ground
     - cuts the inverter's own ring on bootb from 1.348 to 1.329 V
   * - C4, C5 (jorldo_swap)
     - cap_cmim 18.3 um square (about 0.5 pF) each
     - outp and outn to ground
     - three times the comparator's 1.5 ns reset kick through the switch's
       on-resistance; 100 fF left the inputs at 1.314 V

The shunt's gate moved from the pin xg to xs. The pin stays, so the loop
bench still breaks the follower loop between x and xg, ahead of the
divider. The benches read the shunt's pair with x in place of its gate,
which overstates it by the divider's drop.

Attempts on the way
~~~~~~~~~~~~~~~~~~~

Each was judged on the headroom bench (``signoff sim signoff/jorldo.toml
headroom --corner slow_cold,fast_hot,tt -j 1 --schematic``) and, if it held
there, on the load step at fast_hot with no base load.

* M30 as a current sink from xs with a 100 kohm degeneration resistor:
  xs at fast_hot is only 0.34 V, so the sink left its saturation and gave
  about 3 uA at every load. x rose 0.09 V at fast_hot, and the 0.2 uA that
  it drew at slow_cold and 5 mA took the headroom margin from 4.13 to
  3.54 mV.
* A shift current from an hv NMOS follower on the gate through R5 (50 kohm)
  into an hv NMOS mirror: two thresholds under the gate leave only 0.1 V of
  drive at fast_hot with no load, so x rose 0.07 V. More drive needs a
  ratio of R4 to R5 above one, which turns the follower loop's sign at DC.
* M30 in triode from xs with R4 at 30 kohm: x rose 0.2 V at fast_hot with
  no load (follower 1.109 V), the release to 0.1 mA fell from 1.338 to
  1.151 V, but the release to no load gave 1.503 V (loadstep, fast_hot).
  At 50 kohm it gave 1.380 V, and 1.004 V at slow_cold.
* C7 at 0.5 pF: the inner margin at 5 mA fell to 42.6 and 40.9 degrees
  (tt, fast_hot). 2 pF gave 44.8 and 43.3 degrees, and R6 with C8 45.2 and
  43.8 degrees (loop with ``--at iload=5e-3``). The wake-up clamps alone
  give 46.6 and 45.4 degrees there. The release to no load pays for the
  larger C7: 1.231 V with 0.5 pF, 1.310 V with 2 pF and the low pass, and
  1.313 V with 4 pF and no low pass, which also gave only 43.7 degrees.
* M30's gate one hv threshold under the pass gate (an hv NMOS follower
  from VIN into 300 kohm), so that the shift fades at 5 mA: the body effect
  left too little drive at rest, x rose only a little (follower 1.191 V on
  the step from no load), the release to no load gave 1.554 V, and the
  inner margin at 5 mA was 44.3 degrees (fast_hot). The inner margin lost
  to the candidate thus comes with the higher x, not with the shift's
  network.

Start-up and swap switches at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of the startup deck (fast_hot, stopped at 13 us with a 0.5 ns step,
run in build/ outside the product) wrote each terminal of both cells. The
logic rail is an ideal source in every bench, so no source impedance lifts
vlogic. Every excursion comes from a cell.

* The start-up switch M5 had its gate on bootb, its body on ground and
  set or plate on its channel. bootb, the output of a kit inverter that
  drives only this gate, rang to 1.348 V when boot rose, because the input
  edge couples through the inverter's own gate-drain capacitance. Before
  ``on`` the EA's bias edges also pull set and plate 0.4 mV under ground
  while bootb sits at vlogic, which alone gives 1.3204 V. An lv switch with
  a gate at vlogic and a grounded body sits exactly at the rating, so M5 is
  now an hv device. It still closes while set is near ground and while
  plate starts at ground after boot, and with plate floating C2 loads set
  with no more than the plate's own 30 fF. The startup and shutdown benches
  no longer count it as an lv pair.
* The swap switches passed the rating with their gate at ground. When the
  comparator resets, its input pair kicks both inputs up by 0.11 to 0.13 V
  for about 3 ns (1.3225 V on both VREF-side pairs, and 1.341 V on a
  VOUT-side pair in the bench's own run). With 0.5 pF on each input the largest swap pair is 1.314 V, which is
  the idle state (gate at vlogic, input at VOUT, 5.7 mV above ground).
* One excursion is left, outside both cells. About 20 ns after ``on`` VOUT
  dips 0.11 mV under ground while the VOUT-side switch M4 is off with its
  gate at vlogic, which gives 1.3201 V (pair_swap4). Some swap switch must
  hold its gate at vlogic against VOUT while VOUT is at ground, whatever the
  swap logic does, so the dip itself has to go.

The calibration rows stay met with the same codes, but the 0.5 pF moved
the untrimmed error at fast_hot from 1.07 to 0.05 mV, and the distance of
the code from its expected value with the 15 mV sense offset from 0.54 to
0.71 (startup, fast_hot, schematic).

Figures of the candidate
~~~~~~~~~~~~~~~~~~~~~~~~

"After" is commit 25b1911 on the leaf schematics (``signoff sim
signoff/jorldo.toml BENCH --corner CORNER -j 2 --schematic``, startup with
``--samples 0``, loop with ``--at iload=0,1e-4,5e-3`` and ``--at
iload=1e-3``). "Before" is f1670f4 on the leaf schematics where it was run,
"clamps" is the wake-up candidate alone on the same base with the hv
start-up switch and the swap capacitors where marked, and "extracted" is the
figure of the review or the pending list (whole run on 07d4cb4 or 34aabf7).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - headroom, margin_min_mv
     - slow_cold, tt, fast_hot
     - 4.13, 16.5, 15.33
     - 3.70, 16.59, 16.32
   * - headroom, follower VSD at 5 mA (slow_cold) and with no load (fast_hot)
     - slow_cold, fast_hot
     - 0.137, 1.306 V
     - 0.131, 0.805 V
   * - headroom, lv_pair_max_v (the boot limiter at the logic rail)
     - fast_hot
     - 1.320 V
     - 1.320 V
   * - loadstep, undershoot_mv, 0.1 mA base
     - slow_cold, fast_hot
     - 81.49, 74.19
     - 81.63, 75.10
   * - loadstep, undershoot_mv from no load
     - slow_cold, fast_hot
     - 90.26, 81.57
     - 90.67, 83.19
   * - loadstep, release_peak_v
     - slow_cold, fast_hot
     - 1.2730, 1.2801
     - 1.2731, 1.2807
   * - loadstep, settle_us
     - slow_cold, fast_hot
     - 0.7655, 0.3725
     - 0.7455, 0.3755
   * - loadstep, follower pair, step and release, 0.1 mA base
     - slow_cold, fast_hot
     - 0.524 and 0.520, 1.260 and 1.338 V
     - 0.531 and 0.521, 0.782 and 0.988 V
   * - loadstep, follower pair, step and release, no base load
     - slow_cold, fast_hot
     - 0.526 and 1.185, 1.306 and 1.663 V
     - 0.541 and 1.105, 0.805 and 1.310 V
   * - loadstep, shunt pair (read on x), step and release, no base load
     - slow_cold, fast_hot
     - 0.683 and 0.595, 0.612 and 0.687 V
     - 0.764 and 1.169, 0.963 and 0.865 V
   * - loadstep, M1 pair, step and release, no base load
     - slow_cold, fast_hot
     - 1.109 and 1.137, 1.035 and 1.051 V
     - 1.108 and 1.137, 1.035 and 1.052 V
   * - startup, lv_pair_max_v, wake-up
     - tt, fast_hot
     - 1.294 (clamps, from "x hold and boot clamp"), 1.348 V (clamps)
     - 1.294, 1.3201 V (pair_swap4)
   * - startup, follower, shunt and M1 pairs, wake-up
     - fast_hot
     - 1.263, 1.253, 1.012 V (clamps)
     - 1.277, 1.111, 1.013 V
   * - startup, swap pairs 1 to 4, wake-up
     - fast_hot
     - 1.341, 1.3225, 1.3225, 1.3201 V (clamps)
     - 1.292, 1.314, 1.283, 1.3201 V
   * - startup, lv_pair_max_v, VIN ramp
     - tt, fast_hot
     - 1.278, 1.348 V (clamps, from "x hold and boot clamp")
     - 1.266, 1.320 V
   * - startup, vout_error_mv and code, wake-up
     - tt, fast_hot
     - 1.23 mV and 15 (README), 1.543 mV and 15 (clamps)
     - 1.226 mV and 15, 1.538 mV and 15
   * - startup, sense offset +15 and -15 mV, error and code
     - fast_hot
     - 1.54 and 1.63 mV, 20 and 10 (clamps)
     - 1.535 and 1.625 mV, 20 and 10
   * - startup, code_error at +15 and -15 mV
     - tt, fast_hot
     - not run, 0.538 and 0.497 (clamps)
     - 0.598 and 0.632, 0.715 and 0.643
   * - startup, t_ready_us, wake-up and VIN ramp
     - tt, fast_hot
     - 16.45 and 24.65 (README), 15.95 (clamps)
     - 16.45 and 24.65, 15.95 and 23.45
   * - loop, inner, outer and follower margin, no load
     - tt
     - 78.8, 80.3, 49.5 deg (clamps, from "x hold and boot clamp")
     - 77.5, 80.6, 51.8 deg
   * - loop, inner, outer and follower margin, no load
     - fast_hot
     - 73.7, 82.2, 49.5 deg (clamps, from "x hold and boot clamp")
     - 72.5, 82.3, 55.0 deg
   * - loop, inner, outer and follower margin, 0.1 mA
     - tt, fast_hot
     - 44 to 45.5 deg follower (extracted)
     - 69.6, 84.0, 47.2 deg and 63.7, 84.6, 50.7 deg
   * - loop, inner, outer and follower margin, 1 mA
     - tt, fast_hot
     - 29 to 30 deg follower (extracted)
     - 58.5, 85.6, 33.4 deg and 54.8, 86.1, 36.3 deg
   * - loop, inner, outer and follower margin, 5 mA
     - tt, fast_hot
     - 46.6, 85.7, 18.4 deg and 45.4, 86.4, 16.7 deg (clamps, hv start-up
       switch, 0.5 pF swap capacitors)
     - 45.2, 85.7, 17.9 deg and 43.8, 86.4, 18.2 deg
   * - iq, iq_ua
     - tt
     - 279.6
     - 279.55
   * - shutdown, lv_pair_max_v, and VREF current at low rails
     - fast_hot
     - 1.32 V, 0.066 uA
     - 1.32 V, 0.066 uA

Every loop run counts zero extra crossings. The shutdown rows stay met at
fast_hot (VIN absent 0.013 uA, 0.015 uA before).

The candidate leaves three things open. The inner margin at 5 mA is 43.8
degrees at fast_hot against the locked 45, 1.6 degrees under the clamps
alone, which are themselves only 0.4 degrees over it on the schematic (the
extracted core gave 54 to 56 degrees before). The follower's release to
no load keeps only 10 mV at fast_hot. And the wake-up at fast_hot misses by
0.11 mV on pair_swap4, from the VOUT dip after ``on``. The follower margin
at 5 mA is where it was, since the damping is another candidate's work.
The benches ran on 25b1911 in about 95 s (headroom, three corners), 115 s
(loadstep, two corners and both bases), 270 s (loop, two corners and three
loads), 306 s (startup, two corners and four runs each), 17 s (iq) and 5 s
(shutdown), each with ``-j 2``.


Follower loop at 5 mA, fifth round
----------------------------------

This round looked for follower damping on top of the x level of the section
"An x level that follows the pass gate" (c6c390f). No candidate met every
row. The branch carries the one candidate that regulates at every corner
tried (079b5fb, a 1 kohm shunt lead with the x level given back through
R4), which is not fit to merge, because it misses the headroom and the load
step at slow_cold and loses inner margin. The sheets of c6c390f remain the
working state, with the follower margin at 5 mA at 17.9 and 18.2 degrees
(tt, fast_hot).

Every figure below comes from ``signoff sim signoff/jorldo.toml BENCH
--corner CORNER -j 1 --schematic`` on the commit named, or, where marked
probe, from a copy of the loop deck that signoff wrote for fast_hot and
5 mA (or tt and 5 mA), with the named change made in its netlist and run
by plain ngspice with signoff's start-up file in build/. The probes are not
part of the product. Ideal resistors and capacitors stand in for rppd and
cap_cmim in the probes of the shunt lead and of R1.

Gate loss with a sink that tracks large steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate loss of the fourth round (M22 to M25, a 50 ns sink filter and a
200 ohm, 15 pF shunt lead, M20 at 36u) was drawn onto the c6c390f sheet
with two threshold-compensated diodes across the filter resistor, so that
the sink follows a large fall or rise of the replica current within a few
tens of mV while the filter stays in place for small signals. Each diode
is an hv NMOS whose gate sits one hv NMOS threshold above the node it
follows, from a 0.3 uA vbp source (6f30797).

It failed on the loop at 5 mA: 38.5 and 41.9 degrees of inner and follower
margin at tt, and 28.4 and 35.1 degrees at fast_hot (loop, 6f30797). The
same netlist without the two diodes gave 46.4 and 45.2 degrees at tt
(probe). The diodes' own small-signal conductance shortens the filter, and
it cannot be made small without a large lag. An exponential device that
carries the slew current C dV/dt on a step and has a small-signal
conductance of C/tau at rest lags by about n kT/q ln(tau dV/dt / (n kT/q)),
independent of C. For a 0.25 V step of the sense node in 20 ns and a
50 ns filter that estimate is about 0.1 V, about half the sink error of
the plain filter (not simulated). The diodes would also run out of
headroom at slow_cold, where VIN is 1.62 V, because their gates sit about
0.8 V above the sense node (1.64 V at tt and 5 mA with VIN at 1.8 V, from
the operating point of a probe). 6f30797 was not run at slow_cold.

The gate loss cannot pass the load step with a linear filter either. A
loss of about 3 mS on the gate is 225 uA of replica current at 5 mA, and
the sink that returns it must follow a 20 ns edge. Any lag leaves up to
225 uA against the 120 uA pull-up of M1 on a release, and the same current
for the shunt to absorb on a step at slow_cold. The loss was dropped.

Shunt lead and R1
~~~~~~~~~~~~~~~~~

A resistor between the shunt's source and the boot limiter, with a
capacitor from the source to ground, was swept without the gate loss, with
M20 at 36u (probe, fast_hot, 5 mA). Main gives 43.8 and 18.2 degrees there.

.. list-table::
   :header-rows: 1

   * - Lead, R1
     - Inner margin
     - Follower margin
   * - 1 kohm and 3 pF, 20 kohm
     - 38.8 deg
     - 43.4 deg
   * - 1 kohm and 3 pF, 20 kohm, shunt 96u
     - 38.3 deg
     - 37.8 deg
   * - 1 kohm and 10 pF, 20 kohm
     - 47.2 deg
     - 28.7 deg
   * - 500 ohm and 15 pF, 20 kohm
     - 48.0 deg
     - 25.2 deg
   * - 1 kohm and 10 pF, 10 kohm
     - 44.3 deg
     - 35.2 deg
   * - 1 kohm and 10 pF, 5 kohm
     - 38.3 deg
     - 41.9 deg
   * - 1 kohm and 5 pF, 10 kohm
     - 40.6 deg
     - 44.2 deg
   * - 1.5 kohm and 4 pF, 15 kohm
     - 41.8 deg
     - 44.3 deg
   * - 2 kohm and 2.5 pF, 20 kohm
     - 38.2 deg
     - 51.1 deg
   * - 2 kohm and 4 pF, 20 kohm
     - 43.1 deg
     - 43.1 deg
   * - 3 kohm and 3 pF, 20 kohm
     - 41.2 deg
     - 51.0 deg
   * - 3 kohm and 4 pF, 20 kohm
     - 43.6 deg
     - 44.4 deg
   * - 4 kohm and 3 pF, 20 kohm
     - 41.3 deg
     - 54.4 deg
   * - 4 kohm and 4.5 pF, 20 kohm
     - 43.9 deg
     - 44.7 deg
   * - 6 kohm and 4 pF, 20 kohm
     - inner crossing at 2.7 MHz
     - not measured

The lead capacitor and R1 each trade the inner margin against the follower
margin at a fixed sum. A larger lead resistor raises the sum (from about
80 degrees at 1 kohm to 96 degrees at 4 kohm and 3 pF), and half the gate
loss of the fourth round (M22 at 90u) on a 1 kohm, 10 pF lead added 10.4
degrees of follower margin for 2.7 degrees of inner margin (44.5 and 39.1
degrees, probe). No setting gave 45 degrees on both.

The lead's resistor carries the shunt's 80 uA, and its drop was given back
to x by a current from vbp into xs (M35), which lowers x by that current
times R4. The load step and the headroom then decided against it.

* 4 kohm and 4.5 pF (9274fe9): at slow_cold the regulator does not
  regulate (VOUT at 0 V, x at the pass gate, headroom_margin -802.9 mV,
  headroom_lv_pair 2.815 V, headroom, slow_cold). The shunt's cascode M4
  has its gate at en, so the shunt's source can rise only to about 0.23 V
  at slow_cold, and the lead then passes less than the shunt's 80 uA. At
  fast_hot the load step gave 99.2 mV of undershoot (137.4 mV from no
  load), the follower 1.425 V on the release to no load and the shunt
  1.347 V on the step and 1.393 V on the step from no load (loadstep,
  fast_hot), because the lead also bounds the shunt's pull-down on a step.
* 2 kohm and 4 pF (2a34eff): the same collapse at slow_cold and 5 mA
  (headroom_margin -402.1 mV, headroom_lv_pair 2.787 V, the shunt at
  7 mV VDS). At fast_hot the undershoot is 83.5 and 96.0 mV (75.1 and
  83.2 mV on c6c390f), the release peak 1.284 and 1.289 V, and the follower
  1.363 V on the release to no load, over its 1.32 V rating.
  The loop at fast_hot and 5 mA gave 42.2 and 44.2 degrees of inner and
  follower margin with the kit devices (loop, fast_hot, 2a34eff).
* 1 kohm and 3 pF (079b5fb): the regulator holds at slow_cold, but the
  shunt is 14.2 mV into triode at 5 mA (headroom_margin -14.2 mV on
  xssf.xm5, x at 0.610 V against 0.586 V, headroom, slow_cold), the
  undershoot is 139.0 mV and 196.2 mV from no load, and the follower sees
  1.523 V on the release to no load (loadstep, slow_cold). The loop at
  fast_hot and 5 mA gave 37.7 and 42.1 degrees.

A lead of this kind needs the shunt's source to rise by the lead's drop
with the shunt still saturated, so the shunt cascode's gate would have to
rise with it, and it needs a way around the resistor for a large pull-down.
Both were left for a later round. Even 1 kohm, about 0.1 V of drop, takes
the shunt into triode at slow_cold, and the sweep gives about 80 degrees of
margin in all at that size. A load-adaptive R1 (a triode device across R1
driven from the pass gate) was not drawn, since R1 moves the two margins
at a fixed sum at 5 mA (table above) and would only help where the inner
margin is large.

Devices of the branch's candidate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are the changes of 079b5fb against c6c390f, all in jorldo_ssf. The
gate loss of 6f30797 is not in it.

.. list-table::
   :header-rows: 1

   * - Device
     - Type and size
     - Connection
     - Reason for the size
   * - R8
     - rppd 1u/3.6u (about 1 kohm)
     - shunt source (limit) to the boot limiter's drain (tail)
     - the largest lead that still regulates at slow_cold (2 and 4 kohm
       do not)
   * - C10
     - cap_cmim 44.7 um square (about 3 pF)
     - limit to ground
     - the lead's zero, 3 pF for the follower margin (10 pF trades it for
       inner margin)
   * - M35
     - hv PMOS 0.85u/1u
     - vin to xs, gate on vbp
     - about 1.1 uA, which lowers x by the lead's 80 mV through R4
   * - M20 (changed)
     - hv PMOS 36u/0.45u instead of 32u
     - node-a replica
     - about one degree of inner margin at 5 mA (fourth round)
   * - M6 (reconnected)
     - unchanged
     - drain on tail instead of limit
     - the lead sits between the shunt and the boot limiter

Figures
~~~~~~~

"Before" is c6c390f, whose sheets, benches and configuration equal those of
25b1911, so its figures are those of the section "An x level that follows
the pass gate" (run there, not rerun here). The candidates were run on the
commits named, with ``-j 1 --schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before (c6c390f)
     - 079b5fb (1 kohm lead)
     - Other candidates
   * - loop at 5 mA, inner and follower margin
     - tt
     - 45.2, 17.9 deg
     - 40.6, 45.1 deg
     - 38.5, 41.9 deg (6f30797)
   * - loop at 5 mA, inner and follower margin
     - fast_hot
     - 43.8, 18.2 deg
     - 37.7, 42.1 deg
     - 28.4, 35.1 deg (6f30797), 42.2, 44.2 deg (2a34eff)
   * - loop at 5 mA, outer margin and extra crossings
     - tt, fast_hot
     - 85.7, 86.4 deg, none
     - 85.6, 86.3 deg, none
     - 85.6, 86.3 deg, none (6f30797), 86.3 deg, none (2a34eff, fast_hot)
   * - headroom_margin
     - slow_cold
     - 3.70 mV
     - -14.2 mV (xssf.xm5)
     - -402.1 mV (2a34eff), -802.9 mV (9274fe9), no regulation
   * - loadstep, undershoot, 0.1 mA base and no load
     - slow_cold
     - 81.6, 90.7 mV
     - 139.0, 196.2 mV
     - not run
   * - loadstep, undershoot, 0.1 mA base and no load
     - fast_hot
     - 75.1, 83.2 mV
     - not run
     - 83.5, 96.0 mV (2a34eff), 99.2, 137.4 mV (9274fe9)
   * - loadstep, release peak, 0.1 mA base
     - slow_cold, fast_hot
     - 1.273, 1.281 V
     - 1.277 V (slow_cold, 1.281 V from no load)
     - 1.284 V (2a34eff, fast_hot, 1.289 V from no load)
   * - loadstep, follower on the release to no load
     - slow_cold, fast_hot
     - 1.105, 1.310 V
     - 1.523 V (slow_cold)
     - 1.363 V (2a34eff), 1.425 V (9274fe9), fast_hot
   * - loadstep, shunt on the step, 0.1 mA base and no load
     - fast_hot
     - not listed
     - not run
     - 1.242, 1.308 V (2a34eff), 1.347, 1.393 V (9274fe9)
   * - iq
     - tt
     - 279.55 uA
     - 280.81 uA
     - not run

The loop at 0, 0.1 and 1 mA, the loop at slow_cold, the headroom at
fast_hot, PSRR, startup and shutdown were not run on any candidate, since
each had already missed a met row at 5 mA or at slow_cold. One loop run (one
corner, one load) took 101 to 103 s with ``-j 1``.
