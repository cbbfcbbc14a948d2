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

A copy of the comparator deck (fast_hot, no mismatch, 1.5 us) shows the
rising-edge kick starting while the reset clock is still under 0.1 V,
through the reset devices' overlap capacitance and on-resistance, which a
wider device does not change. Half-size and full-size dummy PMOS on each
latch node, driven by an inverted clock through an equal 60 kohm, cut the
rising-edge peak from 1.3242 to 1.3218 and 1.3213 V but left the falling
edge's 1.3234 V, so the latch stays 3 to 4 mV over a 1.32 V rail. The
comparator's xp and xn reach 1.3214 V at the cmp_en edge on the same copy.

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

Offset on a low logic rail
~~~~~~~~~~~~~~~~~~~~~~~~~~

The StrongARM alone missed the 4 mV offset sigma wherever the logic rail sat
at 1.08 V: 4.65 mV at slow_cold and 5.04 mV at tt with vlogic at 1.08 V over
30 samples, against about 2.5 mV at tt on 1.2 V. Its input pair had its
gates at 1.2 V, so on a 1.08 V rail its drains started only 0.12 V under its
gates. The pair left saturation while its drains were still falling towards
the point where the latch NMOS turn on, and the lower the rail, the larger
the part of the latch's own offset that reached the input.

A resistively loaded lv NMOS preamplifier (16u/1.2u with four fingers,
11.4 kohm loads, 35 kohm tail) moves the latch pair's gates under the rail
but cannot keep its own gain there. At fast_hot the lv threshold is only
0.225 V with the body effect, so with its gates at 1.2 V its loads can drop
about 0.1 V on a 1.08 V rail. Its VDS was 70 mV against a VDSsat of 173 mV,
its gain 0.74 (2.1 to 2.7 at the other corners) and its offset sigma
3.94 mV over 10 samples. An lv pair of the same area at 4u/4.8u has an even
lower threshold and a gain of 0.30 to 0.50. Two earlier attempts whose runs
were not kept gave 2.65 to 3.00 mV with NMOS source followers as a level
shift and 3.25 mV at tt on 1.08 V with a larger latch.

The preamplifier is now an hv NMOS pair, 40u/1.5u with four fingers, with
28 kohm rppd loads and a 20.6 kohm rppd tail. Its threshold of 0.63 to
0.78 V lets the loads drop 0.24 to 0.33 V with the pair saturated at every
corner and both ends of the rail (96 mV above VDSsat at fast_hot on
1.08 V), and its gain stays between 3.9 and 4.5. The latch no longer
couples into the inputs, so the kick on VREF fell from 3.6 to 5.5 mV to
under 0.5 mV. The latch tail M0 went from 1 to 1.5 um, because the lower
gate level had left it deeper in triode and raised the latch nodes' peak at
fast_hot from 1.3241 to 1.3248 V, and 1.5 um gives 1.3235 V.

The preamplifier was first switched by an NMOS under its tail. With cmp_en
low its loads then held the latch pair's gates at the rail, the floating
latch tail rested about a threshold under 1.32 V, and the cmp_en edge
kicked it to 1.327 to 1.337 V at fast_hot with mismatch (100 samples on
58efa40, against 1.3243 V for the StrongARM alone). The switch became a
PMOS on enb above the loads, and the tail resistor returns to ground, so
the gates fall while cmp_en is low. With only that switch the loads, the
latch pair's gates and the preamplifier's tail floated while cmp_en was
low, and the plain wake-up at slow_cold stopped at 1.47 us with a time step
too small (whole run on 15b30d2, the only case of 74 that gave no value).
An NMOS on enb (M15) holds the top of the loads at ground while
cmp_en is low, and that wake-up runs through (``signoff sim`` of startup at
slow_cold after the change).

The figures below come from the comparator bench with 30 mismatch samples
on 907081b (``signoff sim`` at each corner with the rail at 1.08 and
1.32 V, and at tt also 1.2 V). The preamplifier's mismatch sets the offset,
and the bench's 0.5 mV steps quantise it, so each corner gives the same
sigma on every rail.

=========================================  ==========  ==========  ==========
Comparator, 30 samples                     tt          slow_cold   fast_hot
=========================================  ==========  ==========  ==========
Offset sigma, every rail                   1.52 mV     1.52 mV     1.68 mV
Slowest decision, strobe to dout           7.9 ns      8.0 ns      8.3 ns
Largest VREF kick                          0.32 mV     0.28 mV     0.44 mV
Largest inner node on a 1.32 V rail        1.3247 V    1.3247 V    1.3241 V
=========================================  ==========  ==========  ==========

Over 100 samples the sigma is 1.47 mV at slow_cold (``make
records-comparator`` on 67fb12e, which holds this comparator), and 1.53 mV
at fast_hot and 1.61 mV at fast_hot on 1.08 V with the switch still under
the tail (58efa40). Moving the switch moved one of the 60 samples compared
at tt and at fast_hot on 1.08 V, by 1 mV (1.72 to 1.68 mV there).

Latch pair's gates over the logic rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Behind the preamplifier the gates of the lv latch pair (ap and an) rose to
1.598 V at tt and 1.614 V at fast_hot on a 1.32 V rail as each strobe ended
(comparator bench, no mismatch, ``signoff sim`` on fc99b15). The reset
devices pull xp, xn and the tail back to the rail within about 3 ns, and
the pair couples that edge through its gate capacitance into gates that only
the 28 kohm loads held. Before the preamplifier the swap outputs and their
MIM capacitors held them. The bench's comparator_lv_pair row now holds every
lv device of the comparator at tt and fast_hot on that rail.

A 15 um cap_cmim (0.34 pF) on each gate holds the pair at 1.3204 V at tt,
where xp itself sits, and cuts the VREF kick from 0.31 to 0.11 mV (copy of
the bench). The same copy showed three lv pairs over the rating that logic
edges set. ptop fell 38 mV under ground at the enable edge, across the load
switch M14 (1.358 V). enb went 15 mV over the rail as cmp_en rose and 18 mV
under ground as the output latch flipped, across M15 (1.335 V). A 5 mV bump
on cmp_en at the swap edge reached the tail M0 (1.325 V). A 0.15 pF MIM on
ptop and 37 fF on enb left 1.334 and 1.328 V, so the three are now hv: M14
at 16u/0.45u with two fingers, M15 at 0.5u/0.45u and M0 at 4u/0.6u. An hv
tail at 2.5u/0.6u leaked too little to set the tail while cmp_en was low,
and 12 of 30 samples at slow_cold lost their operating point (``signoff
sim`` before 95bc830). An hv NMOS on enb (M16) now holds the tail at ground,
and 4u in place of 2.5u takes the slowest decision at slow_cold from 10.5 to
7.5 ns on a copy of one sample.

The capacitors first returned to ground. The whole run on e717e28 then
stopped the wake-up with VIN ramping at tt at 4.878 us, with a time step
too small and no node named, while VIN passed 0.88 V and the comparator
sat idle with cmp_en low. Copies of that deck went through with the old
comparator, without the two capacitors, with reltol at 5e-5, and with the
capacitors returned to vlogic (at every corner), but not with a 10 ns step
cap. The capacitors now return to vlogic. With the bench's ideal rails the
comparator's figures are the same to the last digit (tt and fast_hot on a
1.32 V rail, no mismatch).

The whole run on 851feaa, with the capacitors on vlogic, then stopped the
wake-up at slow_cold with fb 15 mV above VOUT at 1.467 us, again with no
node named and the comparator idle (the same instant as the stop on
15b30d2 above). A copy went through with the capacitors on ground, or with
M15 and M16 at 2u in place of 0.5u, and the copy of the VIN-ramp wake-up
at tt went through with the wider pair too. M15 and M16 are now 2 um wide.

The candidate that lost left the gates without capacitors and slowed the
edge at its source instead: xp and xn reset devices of 0.3u/0.2u, a reset
clock that falls in about 20 ns through a 10 um MIM, and an inverter with an
hv PMOS that still turns the reset devices off in about 5 ns as a strobe
rises (commit 973520e, merged without its changes). On the same bench its
pair, latch and reset devices peaked at 1.3216 V at tt and fast_hot on a
1.32 V rail, its gates at 1.19 V, its offset sigma 1.75 to 1.99 mV over 30
samples (1.87 mV at slow_cold, 1.99 mV at tt on 1.32 V), its decision 4.7 to
6.8 ns, and its VREF kick 0.16 to 0.30 mV. Its lv load switch still saw
1.358 V. The capacitors won on offset and kick and with fewer parts. Neither
brings the latch nodes under the rail.

=========================================  ==========  ==========  ==========
Comparator, 30 samples, on 95bc830         tt          slow_cold   fast_hot
=========================================  ==========  ==========  ==========
Offset sigma, own rail                     1.56 mV     1.52 mV     1.83 mV
Offset sigma, 1.08 / 1.32 V                1.52/1.56   1.52/1.52   1.71/1.83
Slowest decision over samples, every rail  7.5 ns      9.6 ns      6.5 ns
VREF kick, own rail, no mismatch           0.10 mV     0.06 mV     0.14 mV
Latch nodes, 1.32 V rail, largest sample   1.3236 V    1.3234 V    1.3235 V
Latch pair with its gates, 1.32 V rail     1.3211 V    1.3211 V    1.3208 V
=========================================  ==========  ==========  ==========

The figures come from ``signoff sim`` of the comparator bench at each
corner and rail. Over 100 samples (``make records-comparator`` on 95bc830)
the sigma is 1.47 mV at slow_cold, 1.65 mV at fast_hot and 1.61 mV at
fast_hot on 1.08 V. The latch nodes stay 3 mV over the rail, no higher than
before (1.3236 to 1.3247 V), and xp, xn and the reset clock 1 to 2 mV, for
the reason of the section on the latch nodes.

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
turned to NaN at fast_hot and 5 mA. Ramping the sources over 1 us of optran
reached a wrong state (VOUT 1.143 V, and 1.146, 1.287 and 1.399 V in three
loop decks of the whole run on f2a849c).

The whole run on f2a849c then lost three loop runs to the same NaN (0.1 mA
at tt, 0.1 and 5 mA at slow_cold), in the first optran or in those before
the sweeps, although nothing in the loop had changed but the comparator's
M15, which only moves the solver's path. The trigger is the ideal load
source: from time zero it draws its current out of the 300 pF before the
regulator starts, so VOUT stood at -53 mV after 0.2 us at 0.1 mA (a copy of
the failing deck with a 0.2 us optran), and at 5 mA it reaches the
junctions' forward voltage within about 40 ns; the failing optran crawls
between 0.2 and 0.5 us and then stops. The loop bench's load is now
iload*tanh(VOUT/0.1 V), exact to 0.01 % above 0.5 V and zero at 0 V, as a
real load is. Copies of eight of the whole run's loop decks with this load,
run in plain ngspice, went through, the three failing ones among them, and
gave the margins of the run on f2a849c to 0.0002 degree where it had them;
the reltol 1e-3 copy at fast_hot and 5 mA went through as well. The model's block deck and the other benches still draw an
ideal load, and the model bench keeps its rerun at 2 ns.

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

The comparator rows for the other corners and the low rail brought 120 more
mismatch runs of the comparator bench, which took the whole run on 15b30d2
to about 50 minutes (2520 s for jorldo's spec check). The bench now ramps VOUT over 20 mV instead of 40 mV in
each swap state, at the same 1 mV a strobe, which halves each run (26 s
at tt) and gives the same offset, in both swap states, for each of the 61
runs at tt on 1.2 and 1.08 V. An offset beyond 10 mV, 2.5 times the limit,
now finds no flip and fails its run. Without the 10 ns step cap the run
took 26.8 s, with a 20 ns cap 29.2 s and with reltol 1e-4 30.1 s, against
26.3 s, so the cap and the tolerance stay.

The whole run on b8ab26a took 54 min 41 s alone on the machine, that on
790d0e3 59 min 11 s with a four-job loop simulation beside its first
quarter hour, and the landing run of e762acc 44 min 43 s, against the
30 minutes aimed at. Summed over the runs, each
timed from its log's creation to its last write under the run's load, the
loop bench took 6,300 s (18 runs), the wake-ups 6,000 s (21), the comparator
4,800 s (153) and trim_model 2,900 s (20). Three more cuts were tried on
copies of the run's decks. A strobe every 0.6 us instead of 1.2 us, with
the ramp twice as fast, took 19 % fewer time points (10,416 against
12,828 for a sample at tt, 106 against 122 s side by side), since the
latch's edges, not the waits between strobes, set the steps, and it moved
that sample's offset from 0.58 to 0.66 mV, where the strobes fall on the
ramp; it was not taken. In the loop bench a 10 ns optran step, with the
new load, moved no margin by more than 0.03 degree but ran nearly as long,
since the truncation error sets most steps, and trapezoidal
integration ran slower than gear; neither was taken. A shorter optran
before each sweep does not start from the last operating point: 1 us gave
29.7 instead of 54.0 degrees of inner margin at tt and 5 mA. The time
stays on the pending list (ci-time).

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

Hardening the power stage
-------------------------

The lv follower spans the pass gate minus x. The gate sits about one hv
threshold under VIN at light load and reaches VIN on a release, when node a
runs to VIN and the follower turns off, while x sits at the shunt's
threshold and falls to ground once the follower is off. Its span is
therefore VIN minus two thresholds by construction: 1.306 V at rest at
fast_hot with no load, 1.36 to 1.77 V on releases and 1.6 to 1.9 V at every
wake-up. At slow_cold, 1.62 V and 5 mA the same device has only 0.137 V of
VSD (gate 0.723 V, x 0.586 V) against a VDSsat of 0.100 V, which is the
constraint that every candidate below ran into. The follower loop's pair
near 120 to 131 MHz sets the follower margin at 5 mA. Three candidates were
built in the sheets side by side and measured on the same benches, and two
rounds of damping followed. Figures are ``--schematic`` unless named
extracted.

Cascode under the follower, the candidate that lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An hv cascode was ruled out on paper, because with its gate at ground it
needs more VSG than the 0.72 V of the gate at slow_cold and 5 mA. A level
that is a fraction of the gate leaves the follower in triode at slow_cold
for any fraction that bounds it at fast_hot. The candidate (commit
f5a732d) put an lv PMOS cascode (100u/0.13u, own n-well) between the
follower's drain and x, its gate 1.32 V under the pass gate through 156 kohm
and 10 uA, with 0.5 pF across that resistor and a 500 kohm keeper from the
gate to the cascode's source. It bounded the follower at rest (1.082 V at
fast_hot) and on every release (1.071 V to 0.1 mA, 0.892 and 1.152 V to no
load at slow_cold and fast_hot) and met the load step, but the pole at the
cascode's source took the follower margin to 3.6 and -0.5 degrees at 5 mA
(tt, fast_hot) and 21 to 25 degrees at light load, and the inner loop
counted two extra crossings at fast_hot and 5 mA. At the wake-up the
follower still saw 1.633 V at fast_hot, because the cascode's source fell
with x when node a overshot and the keeper could not lift it again. A 1 pF
or 0.5 pF capacitor from the gate to that node left the stage unsettled at
fast_hot and 5 mA (VOUT 1.08 V).

x level that follows the pass gate, the candidate that lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This candidate (commit 25b1911) moved the shunt's gate behind a
divider: 75 kohm from x to the shunt's gate, bypassed by 2 pF, and a 1u/4u
hv NMOS in triode from the shunt's gate to ground, driven by an 8 MHz
low-pass copy of the pass gate. x then rises with the gate at light load and
stays put at slow_cold and 5 mA. On the sheets it held the follower at
0.805 V at rest at fast_hot and at 0.988 and 1.310 V on the releases to
0.1 mA and to no load, with headroom (3.70 mV) and the load step met, but
left the inner margin at fast_hot and 5 mA at 43.8 degrees. Lower bypass
capacitance or a shift that fades at 5 mA cost either the inner margin or
the release (0.5 pF: 40.9 degrees; the shift one threshold under the gate:
1.554 V on the release). Drawn in the core (15ab8b5), the long resistors
stretched the trunks of a, x and the gate, and the wiring on the shunt's
gate and the filter node took about 9 degrees of inner margin: 40.6 degrees
at fast_hot and 5 mA extracted, follower margin 4.4 degrees, and
1.460 and 1.571 V on the release to no load (slow_cold, fast_hot). The
divider was taken out again.

Wake-up clamps, kept
~~~~~~~~~~~~~~~~~~~~

The same commit drew the wake-up candidate into the sheets, and it is kept:
diodes both ways across node a's damping resistor (M12, M13 in jorldo_fvf),
an x clamp that lets go about 100 ns after ``run`` (R3 and C6 on its gate,
recharged by M29 when ``run`` falls), and M28, which holds x near an hv
threshold while boot is high. The start-up switch, an lv device with its
gate on vlogic, rang to 1.348 V when boot rose and sat at 1.3204 V with set
0.4 mV under ground before ``on``, so it is now an hv NMOS 2u/0.45u with
50 fF on bootb. The comparator's reset kicked both swap outputs up by 0.11
to 0.13 V (1.3225 V on the VREF-side switches), and 0.5 pF on each output
absorbs it (1.314 V, the idle VREF-side switch with its output at 5.7 mV).

The VOUT-side switch of the second input held its gate at vlogic against a
discharged VOUT, exactly at the rating at fast_hot, and the wake-up read
1.3201 V when the pass gate's first fall coupled VOUT 0.11 mV under ground
(the design review's E1). That switch now closes whenever cmp_en is low,
so both VOUT-side gates are at ground while VOUT is low (the largest swap
pair is then the VREF side's 1.3143 V).

With EN low for 0.1 us in mid-calibration, the second wake-up at slow_cold
stopped with a time step too small at the startup bench's 20 ns step cap.
The EN-gap rows run with a 5 ns cap, which gave the figures of the run that
stopped up to its stop (1.3033 V).

Follower loop damping, fourth and fifth rounds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With fb held, the pair obeys s^2 Cg Cx + s (Cg/R1 + gm2 Cx) + gm5 gm2 +
gm2/R1 = 0 (Cg the pass gate, about 10 pF, Cx about 0.15 pF, gm2 and gm5 of
the follower and the shunt, R1 the damping at x), which gives 134 MHz with
Q 2.0 at tt and 5 mA, close to the fit of the third round. A conductance on
the gate adds damping without moving the natural frequency. A pass replica
as a diode on the gate (180u, about 3 mS at 5 mA), its DC current taken back
by a mirrored sink behind a 50 ns filter, with a 200 ohm, 15 pF lead in the
shunt's source (commit 639150f), met every loop row on the sheets
(follower 46.9 and 48.6 degrees at 5 mA, tt and fast_hot), but the sink kept
its 225 uA for the filter's time on a release and stalled the gate: release
peak 1.555 V at fast_hot, 373 mV of undershoot at slow_cold. A 3 ns filter
gave 1.321 V but 39.2 degrees of inner margin. Diodes that let the sink
follow large steps at once shortened the filter for small signals too
(38.5 and 41.9 degrees). Extra follower current (125 uA at 5 mA from a
replica) pulled node a down and the FVF cascode out of saturation at
slow_cold (headroom -52 mV). Shunt leads of 1 to 4 kohm traded inner against
follower margin at a fixed total (best 43.9 and 44.7 degrees at fast_hot)
and broke the regulation at slow_cold (headroom -14 to -803 mV), because the
shunt cascode's gate on en holds the shunt's source under about 0.22 V
there, so any DC drop in a lead puts the shunt into triode.

The follower margin at 1 and 5 mA and the release rows stay on the pending
list. Every fix found so far either adds a pole inside the follower loop,
takes the inner margin, or needs headroom that slow_cold does not have.

Figures of the kept stage
~~~~~~~~~~~~~~~~~~~~~~~~~

The kept stage carries the wake-up clamps, the hv start-up switch and the
swap fixes, and the x hold resistor is drawn as five 38.3 um rppd segments
beside the damping resistor, which keeps the core at 83,458 um2. The whole
run on e931d2d gives these figures (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Largest lv pair, wake-up and VIN ramp
     - 1.265, 1.265 V
     - 1.285, 1.278 V
     - 1.314, 1.314 V
   * - Largest lv pair, EN low for 0.1 us during boot and in calibration
     - 1.244, 1.258 V
     - 1.285, 1.285 V
     - 1.483, 1.766 V
   * - Follower on the release to 0.1 mA and to no load
     - 0.851, 1.349 V
     - 0.520, 1.524 V
     - 1.368, 1.787 V
   * - Inner margin at 0, 0.1, 1 and 5 mA
     - 73.4, 65.9, 59.6, 51.8 deg
     - 77.3, 70.0, 62.8, 57.3 deg
     - 68.3, 60.7, 54.9, 48.2 deg
   * - Follower margin at 0, 0.1, 1 and 5 mA
     - 47.1, 42.5, 27.2, 8.1 deg
     - 49.2, 44.0, 29.3, 16.6 deg
     - 47.4, 43.3, 27.8, 6.3 deg
   * - Undershoot from 0.1 mA and from no load
     - 76.6, 84.5 mV
     - 83.2, 92.3 mV
     - 85.8, 95.3 mV

The clamps cost about 2 degrees of follower margin at light load (44 to
45.5 degrees at 0.1 mA before) and about 4 degrees of inner and follower
margin at 5 mA, through their capacitance on node a and x. The largest swap
pair (1.314 V at fast_hot) is the idle VREF-side switch, its gate at vlogic
and its output a few mV above ground. The comparator's offset sigma fell
from 3.53 to 2.77 mV over the 30 samples with the 0.5 pF on the swap
outputs.

Load step with 1 ns edges
~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's step has 20 ns edges. A copy of the loadstep deck with
1 ns edges (0.1 to 5 mA and back, a 0.2 ns step cap, and the pass gate's
peak to peak in 10 ns windows after each edge) was run by plain ngspice
with signoff's start-up file on the extracted core of f38a88f, outside CI.
That core differs from the final one only in where the x hold resistor is
drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Undershoot
     - 87.5 mV
     - 84.1 mV
     - 103.2 mV
   * - Release peak
     - 1.293 V
     - 1.280 V
     - 1.312 V
   * - Pass gate, peak to peak, 10 to 20 ns and 20 to 30 ns after the step
     - 14.6, 5.7 mV
     - 37.2, 7.1 mV
     - 14.0, 12.0 mV
   * - Pass gate, peak to peak, 10 to 20 ns and 20 to 30 ns after the release
     - 138, 21 mV
     - 87, 4.3 mV
     - 178, 18 mV
   * - Follower pair on the release
     - 1.104 V
     - 0.663 V
     - 1.501 V

With 1 ns edges the undershoot at fast_hot passes 100 mV, which the
specification does not ask for, and the follower pair on the release is
higher than with 20 ns edges at tt and fast_hot. The gate's first 10 ns
after each edge is its slew (0.23 to 0.28 V), not a ring.

Inner margin at ff with VIN low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ff devices, VIN at 1.62 V and the logic rail at 1.08 V, the inner loop
kept only 42.6 degrees at 5 mA at 105 C and about 42.4 degrees at -40 C
(rows pm_inner_fast_hot_low and pm_inner_fast_cold_low, extracted core),
against 45. The follower's pole pair falls to about 85 MHz there, close to
the inner crossover, and the capacitance on x (Cx above) sets that pair.
The wake-up clamps had raised x to 111 fF of wiring. The 30 um boot clamp
M28 sat in a well of its own on x, and x and the pass gate shared 51 fF of
coupling, most of it Metal2 along the follower's ten fingers, which
alternate x and gate.

M28 is now one 10 um finger. The follower has one via at the top of each
contact column, the x and gate tracks in its channel are a pitch apart, and
the vout trunk stands between the gate and x trunks. x now has 76 fF of
wiring, of which 24 fF is coupling to the gate, and the core is 80,188 um2
(83,458 before). ``make records-loop`` on commit 309ed96 gives the inner
margin below, as the lowest of the four VIN and temperature crossings of
each process, logic rail at 1.08 V. There are no extra crossings at any of
the 36 points, and the outer margin is 83 to 86 degrees.

=======  ======  ======  ======
Process  0.1 mA  1 mA    5 mA
=======  ======  ======  ======
tt       64.8    58.7    51.0
ss       69.0    62.5    54.5
ff       60.3    54.9    47.0
=======  ======  ======  ======

The two rows read 61.2, 55.2 and 47.4 degrees (105 C) and 61.2, 55.4 and
47.0 degrees (-40 C) at 0.1, 1 and 5 mA.

At the three corners the inner margin at 5 mA is 54.0, 58.5 and 51.2
degrees (51.8, 57.3 and 48.2 before), and the follower margin rises by 2.7
to 5.5 degrees at every load, to 13.0, 20.7 and 11.8 degrees at 5 mA and
45.4 to 46.7 degrees at 0.1 mA. The outer margin keeps its rounded figures,
and the load step, the releases and the wake-up moved by 3 mV or less. The EN-gap rows at fast_hot rose from
1.483 to 1.588 V during boot and from 1.766 to 1.860 V in calibration (7.1
and 5.3 %). These are the rows where M28 acts, and it now has a third of its
width. Both were already on the pending list and moved by less than a tenth.
The model bench, which fits its parameters from the extracted core at each
run, agrees within 0.24 dB and finds no unstable root, and the planted C1
fault still gives four unstable roots at tt.

The competing change kept the wiring and raised the damping at x from
20 kohm and 2 pF to 21 kohm and 2.4 pF (a 40 um square of cap_cmim, core
83,778 um2, DRC and LVS clean). It was measured on the extracted core with
the same benches on commit c9a7822, and it lost. It lifts the inner margin
at 5 mA by only 0.2 to 0.4 degrees and takes 0.3 to 0.5 degrees from the
follower at every corner and load.

===============================================  ==============  ==================
Figure (extracted core)                          Before          21 kohm, 2.4 pF
===============================================  ==============  ==================
Inner, 0.1 / 1 / 5 mA, ff, 105 C, 1.62 V          61.0/54.6/42.6  61.0/54.7/43.0
Inner, 0.1 / 1 / 5 mA, ff, -40 C, 1.62 V          60.9/54.8/42.4  no op. point/54.8/42.8
Inner at 5 mA, tt / slow_cold / fast_hot          51.8/57.3/48.2  52.1/57.5/48.5
Follower at 5 mA, tt / slow_cold / fast_hot       8.1/16.6/6.3    7.8/16.3/5.9
EN gap, boot / calibration, fast_hot (V)          1.483/1.766     1.485/1.771
===============================================  ==============  ==================

At ff, -40 C, 1.62 V and 0.1 mA its loop run stopped in optran with a time
step too small, where the unchanged core converges. The load step, the
releases, the headroom at slow_cold, the wake-up and the amplifier's gain
moved by less than 1 %.
