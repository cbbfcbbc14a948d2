Design notes
============

Each entry records a failure met while the first cut was built: what failed,
its cause and the fix. Figures name the bench and corner that printed them.

Fold node collapsed at the first operating point
------------------------------------------------

The first headroom run (tt, 5 mA) settled with VOUT at 0.21 V and set at the
rail. The fold sink was an hv NMOS mirrored from vbn, whose VDSsat of about
0.2 V would not fit under a fold node held at 0.17 V, so the sink fell into
triode, M1 turned off and node a lost its drive. The sink is now an lv NMOS
(80u/0.5u) near weak inversion with its own reference, and the fold node sits
at 0.15 V.

Follower in triode at slow_cold
-------------------------------

With a 10u/0.13u shunt device, x sat at 0.66 V at slow_cold and left the lv
follower only 60 mV of VSD under a pass gate at 0.72 V. The shunt is now
40u/0.13u, so x sits at 0.58 V at slow_cold and 0.33 V at fast_hot, where the
follower's VSD stays under 1.32 V.

Shutdown clamp of x
-------------------

The first clamp on x was an hv NMOS follower from vin, which can only source
current. The follower's leakage then charged x to vin, 1.8 V across the lv
shunt's gate. x is now switched to vlogic by an hv PMOS, with a weak bleed to
ground that keeps x just under vlogic at fast_hot.

Headroom at the extremes
------------------------

The headroom bench runs the bias cell, jorldo_core at mid-scale code and the
pass device with its 300 pF. The margin is the smallest VDS minus VDSsat over
the devices that must be saturated, taken at 5 mA and at 0.14 mA. The lv pair
is the largest terminal-pair voltage of any lv device of the power stage,
shutdown included.

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_min_mv
     - lv_pair_max_v
     - Device at the margin
   * - tt
     - 16.6
     - 1.20
     - node-a source, fold node at 0.16 V
   * - slow_cold
     - -36.1
     - 1.08
     - common-gate device, node a at 0.23 V at 5 mA
   * - fast_hot
     - 6.5
     - 1.32
     - fold sink, whose VDSsat is 4 kT/q when hot

At slow_cold and 5 mA node a sits at 0.23 V, which puts the common-gate
device 36 mV into triode. The regulator still holds VOUT at 1.2013 V there,
because the fold node is a low-impedance node, but the FVF gain at that
point is lower. At fast_hot the fold sink, in weak inversion, needs 4 kT/q
(0.15 V at 105 C), just under the 0.155 V that the fold node gives it. A fold
level that tracks temperature, or a wider pass device that lifts node a at
slow_cold, would fix both ends. The margins are open.

Wake-up overshoot to 1.79 V
---------------------------

The first whole-circuit wake-up at tt rose to 1.79 V when boot fell. The
error amplifier drove set up at 0.6 V/us, faster than the boot-limited pass
gate let VOUT follow, so M1 turned off and set wound up to 1.5 V. At the end
of boot the limiter let go, the shunt pulled the gate down hard and VOUT
jumped to vin. Two changes fixed it. C2 grew from 10 pF to 40 pF, so set
slews at about 0.2 V/us during boot. The limiter now carries 50 uA more than
the 100 uA pull-up, so the gate follows M1. VOUT now rises under M1's control
and peaks at 1.201 V (startup bench, tt).

C2 loaded set through its plate resistor
----------------------------------------

The first one-shot held C2's plate at ground through 2 Mohm while boot was
low, which put 2 Mohm across the amplifier's output above 2 kHz. An lv switch
now shorts C2 while boot is low.

Inner loop unstable at 5 mA
---------------------------

With a 12 kohm node-a load and a 200 um follower, the loop bench gave an
inner phase margin of -24 degrees at tt and 5 mA (UGB 61 MHz), and the
loadstep bench rang at 180 mV peak to peak. The pole at node a lay near the
crossover, because the follower's gate and the drains of the common-gate
device and the node-a cascode load it with 150 fF or so. The fix has three
parts: an 8 kohm load, a 100 um follower, and a 0.5 pF capacitor from vout to
the fold node, which adds a zero near the crossover. The inner margin is now
55, 80 and 65 degrees at 0.1, 1 and 5 mA (loop bench, tt). The lower inner
gain costs undershoot, which rose to 191 mV (loadstep, tt).

Outer loop too fast at light load
---------------------------------

With C1 at 5 pF the outer UGB was 2.5 MHz, close to the inner UGB of 2.6 MHz
at 0.1 mA, and the outer margin fell to 22 degrees. C1 is now 15 pF, which
puts the outer UGB near 0.9 MHz and its margin at 80 degrees (loop bench, tt,
0.1 mA). Each SAR bit still settles, since ten clock cycles are five outer
time constants.

Follower overstress at the wake-up edge
---------------------------------------

In the startup bench, x falls to ground within 30 ns of EN while node a is
still near vin, so the lv follower sees 1.73 V from source to drain for about
50 ns. An hv clamp from the gate to node a limits the follower's VSG, but
nothing yet holds x up until node a has fallen. This case is open and the
startup bench prints it as lv_pair_max_v.

Follower cascode, an attempt
----------------------------

This attempt splits the gate-to-x voltage between the lv follower (M2) and
an lv PMOS cascode (M22, 50u/0.13u in its own n-well on its source, mid).
The cascode gate (level) sits an hv diode drop under the pass gate (M23 from
the gate, M25 sinking 2.5 uA from vbn), so it is at ground at slow_cold and
the cascode runs in triode there. Two hv diodes (M26, M27) from the gate to
mid were meant to hold mid up while the follower is off. It was drawn in the
SSF part of the core layout (DRC clean, LVS match) and measured on the
extracted core, except headroom, which runs the leaf schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With the cascode
     - Bench, corner
   * - Follower pair, no load, steady state
     - 1.33 V
     - 0.98 V (cascode 0.35 V)
     - headroom, fast_hot
   * - Follower pair at wake-up
     - 1.95 V
     - 1.84 V (cascode 1.06 V)
     - startup, fast_hot
   * - Follower margin, no load
     - 48 to 50 deg
     - 34.4, 43.0, 33.2 deg
     - loop, tt, slow_cold, fast_hot
   * - Follower margin at 0.1 mA
     - 43 to 44 deg
     - 31.1, 37.0, 27.7 deg
     - loop, tt, slow_cold, fast_hot
   * - Follower margin at 5 mA
     - 17 to 28 deg
     - 10.2, 22.3, 0.9 deg
     - loop, tt, slow_cold, fast_hot
   * - Follower pair at wake-up, tt and slow_cold
     - 1.78, 1.60 V
     - 1.54, 1.21 V (cascode 1.09, 1.18 V)
     - startup, tt, slow_cold
   * - Undershoot
     - 88.3, 85.0, 104.8 mV
     - 89.0, 85.9, 101.9 mV
     - loadstep, tt, slow_cold, fast_hot

The steady-state stress is solved, but the wake-up stress is not. When EN
rises, x still sits at vlogic, so the shunt pulls the gate down to about
1.33 V (fast_hot), and x, level and mid follow it. The pull-up then lifts
the gate back to VIN within 40 ns while node a is still at VIN. The follower
is off, the cascode is off, and mid floats near 0.2 V, so the follower sees
up to 1.5 V in that edge and 1.84 V later in the wake-up. The diode pair from
the gate to mid carries too little current to follow a 0.6 V rise in 40 ns.
The pole at mid also lowers the follower margin at every load.

Two earlier sizings failed on the headroom bench (fast_hot, no load). With
two 4u/1u hv diodes under the gate, level sat at 17 mV and the follower
still saw 1.30 V. With one 1u/3u diode, level sat at 0.18 V, and the wake-up
gave 1.87 V on the follower (startup, fast_hot, extracted) because mid had
no pull-up at all.

The quiescent current stays at 274.4 uA (iq, tt), because the level current
comes out of the fixed pull-up on the gate. The wake-up at tt ended on code
14 with 3.8 mV of error, against code 15 and 1.2 mV in the wake-up of the
mode changes below, and the lv shunt reached 1.49 V, which was not compared
against a run without the cascode. The cascode was taken out again, since it
lowers the follower margin at 5 mA and still misses the wake-up row.

A fix for the wake-up needs mid (or x) held up until node a has fallen, for
example a capacitor from the gate to mid large against the 0.2 pF at mid, or
an interlock on node a that keeps x at vlogic. Either must leave the
follower margin at 5 mA no lower than before.

Bench load let go of VOUT
-------------------------

A 1 mA current sink in the startup bench pulled VOUT to -1.3 V while the
regulator was off. The wake-up bench now loads VOUT with 1.2 kohm.

Operating points of the whole circuit
-------------------------------------

Newton's method, gmin stepping and source stepping all failed on the whole
circuit at slow_cold, and ngspice's default transient fallback stopped with
a time step too small. The startup and iq benches start from EN low, which
converges. The other benches reach their operating point through a 30 us
transient with EN high (ngspice's optran command), and set rshunt to
1 Tohm, which is 1 pA at 1 V and moves no figure. Each AC sweep repeats that
transient, so one loop-bench run takes about five minutes. The trim span is
measured in one transient that counts the code up, 1 us a code, because 32
separate operating points took over ten minutes a corner.

Latch nodes over the logic rail
-------------------------------

At fast_hot the comparator's latch nodes rose to 1.417 V (comparator bench,
fast_hot, no mismatch) on a 1.32 V rail, and to 1.436 V over the 30
mismatch samples. Two kicks add up. When the strobe falls, the node that
regenerated low is pulled up by its reset device, and its rise couples
through the gate of the opposite latch NMOS, which is fully on, into the node
that sits at the rail. When the strobe rises, the reset devices inject their
channel charge. Wider reset devices (3 um) made it worse (1.426 V), because
the low node then rises faster. A 30 fF or 63 fF MIM on each latch node cut
the peak only to 1.397 V and 1.381 V. A 2 um equaliser between the latch
nodes removed the first kick but injected more charge on the second
(1.445 V). The kept fix is 0.5 um reset devices and a 0.5 um equaliser,
which gives 1.376 V, with an offset sigma of 3.23 mV over 30 samples at tt
(2.85 mV before). The kit's own AND gate that drives the strobe overshoots
to 1.342 V at the same edge.

The remaining kick comes at the rising strobe. Both latch nodes sit at the
rail with nothing to hold them once the reset devices turn off, so the
edge's charge lifts them by 56 mV. A 60 kohm rppd between the AND gate and
the reset gates stretches the edge to about 1 ns, and the reset devices
absorb most of the charge while they still conduct. A short strobe bench
(fast_hot, no mismatch) gave these peaks.

.. list-table::
   :header-rows: 1

   * - Reset clock
     - Latch peak
     - Offset sigma, samples 1 to 15 (tt)
   * - direct from the AND gate
     - 1.376 V
     - 3.48 mV
   * - through 20 kohm
     - 1.342 V
     - not run
   * - through 60 kohm (kept)
     - 1.324 V
     - 3.57 mV
   * - through 150 kohm, 24 fF MIM on each latch node
     - 1.322 V
     - 3.94 mV (4.45 mV over 30 samples)
   * - 60 kohm to the latch reset only, the pair's reset direct
     - 1.418 V
     - not run
   * - direct, with half-size dummy PMOS on an inverted clock
     - 1.347 V
     - not run

A slower edge leaves the reset devices partly on while the pair starts
to integrate, so their mismatch enters the offset, and the 150 kohm
version cost too much of the 4 mV limit. The same bench showed that the
tail rose to 1.43 V when cmp_en went high. The tail floats near 1.16 V
while the comparator is off, and the gate edge of the tail device lifts
it. A 54 fF MIM from the tail to ground holds it at 1.22 V. The 1.324 V
latch peak is 4 mV over the rating, about what the bench's own kit buffers
show on the same 1.32 V rail (1.323 to 1.325 V), and it stays on the
pending list.

VREF fed the VOUT wells in shutdown
-----------------------------------

With EN low the FSM holds swap low, so the VREF-side switch put 1.2 V on
the comparator's second input, where the drain of a VOUT-side switch sits in
an n-well tied to VOUT. That junction fed 9 to 12 uA from VREF into the
discharged rail, which rested at 0.25 to 0.34 V. The VREF-side switches are
now gated by NAND gates with cmp_en, so they open whenever the comparator is
off. The shutdown bench gives 0.13 nA from VREF and 7.7 uV on VOUT at tt,
and 2.3 nA and 3.3 mV at fast_hot.

Loop gain with reverse transmission
-----------------------------------

The first loop bench combined only the voltage of the voltage run and the
current of the current run. That is exact only when nothing returns across
the break, and the pass device's gate-drain capacitance carries VOUT back
to the pass gate. The bench now uses all four quantities of the two runs, as
Tian et al. give them ("Striving for small-signal stability", IEEE Circuits
and Devices Magazine, 2001). On a test loop with a 20 mS reverse path the
two-quantity form is off by a factor of about 3, while the four-quantity
form matches the hand result to 1e-13. On the first cut both forms gave the
same margins to within 1 degree at tt (65 degrees inner at 5 mA, 35 and 6
degrees inner and outer at no load).

Probes on the extracted core
----------------------------

Magic flattens jorldo_core, so a net inside a leaf is named after its path
with underscores (xfvf_fold for the fold node), and devices are renumbered.
The wake-up and shutdown benches therefore probe the flattened names. The
headroom bench needs device parameters (VDS and VDSsat), which only the
schematic names reach, so it runs the four leaf schematics of the core. The
extraction adds capacitance only, so the DC operating point is the same.

Load-adaptive node-a gain
-------------------------

The first cut drooped 191 mV (loadstep, tt) because the fast gain to the
pass gate was only 1.6, and M1 cut off before node a had moved the 0.28 V
that the pass gate needs from 0.1 to 5 mA. At no load the inner crossover
fell to 1.1 MHz, onto the node-a zero and the outer loop. The node-a gain now
follows the load. A pass replica (M20 in jorldo_ssf, 32u/0.45u, 1/125 of the
pass width) takes its gate from the pass gate and feeds node a, so its gm
adds a conductance at node a that grows with the load current. With a
20 kohm node-a load the gain is high at light load and falls at 5 mA, where
the inner crossover would otherwise run too fast. M1 is now 16u/0.5u and
runs at about 60 uA on an 80 uA fold sink, less the replica current. The
current is large enough that M1 stays on across the whole node-a swing, and
at no load it is also a minimum pass current.

The replica current is capped at 50 uA by M21 on vbp, below the 60 uA by
which the fold sink can pull node a down. Its width is 1/125 of the pass
device, but at 5 mA it carries only about 20 uA at every corner, because
M21 runs in triode and lowers the replica's VSG by about 50 mV, so the
effective ratio is about 1/250 and the cap does not act in steady state. Without the cap, the first loop run
at 5 mA settled at VOUT = 1.12 V. When boot ended and the shunt pulled the
gate low, the replica held node a at the top, the follower cut off, and node
a could not come back.

A 30 kohm node-a load gave the lower droop (42 mV), but after a wake-up into
5 mA it kept a limit cycle of about 2 MHz (VOUT 0.95 to 1.36 V). Node a
railed, and the gate rose only on the 100 uA pull-up, seven times slower than
the shunt pulls it down. A 140 uA pull-up did not stop it. The 20 kohm load
does. To check this case, start from zero (tran with uic) at 5 mA, because a
run that starts from the operating point does not show it.

The replica width sets the 5 mA inner margin (loop bench, tt, 20 kohm). It
was 22 degrees at 68 MHz with 13u, 46 degrees with 24u and 55 degrees at
47 MHz with 32u.

The power stage gives these figures on the schematic (tt unless named).

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut
     - Now
     - Bench
   * - Undershoot, 0.1 to 5 mA (tt, slow_cold, fast_hot)
     - 191, 154, 255 mV
     - 79.4, 79.0, 90.4 mV
     - loadstep
   * - Overshoot at release (tt, slow_cold, fast_hot)
     - 120 mV at tt
     - 72.4, 68.9, 81.5 mV
     - loadstep
   * - Settling into 2 mV
     - 0.82 us
     - 0.40 us
     - loadstep
   * - Inner margin at 0, 0.1, 1, 5 mA
     - 35 deg at no load
     - 81, 76, 60, 55 deg
     - loop
   * - Outer margin at 0, 0.1, 1, 5 mA
     - 6 deg at no load
     - 81, 85, 87, 88 deg
     - loop
   * - Quiescent current
     - 229 uA
     - 254 uA
     - iq

The undershoot at fast_hot is still over the 80 mV that the budget allows.
At fast_hot and 5 mA the inner margin is 54 degrees at 46 MHz, but the loop
bench counts two further unity crossings of the inner loop gain above the
first. The cause has not been found yet. The SSF's own peaking is the first
suspect.

Normally-off droop path, the candidate that lost
------------------------------------------------

The other fix for the load step was built side by side and measured on the
same benches at the same commit of the rest of the circuit. It kept the
first cut's node-a gain and added two paths that rest at DC. A 1 pF cap_cmim
from VOUT to a sense node, held at a replica level by 1 Mohm of rhigh, drove
an lv PMOS on vlogic that injects current into x (4.5 uA at rest, 13 uA at a
100 mV droop), so the shunt pulls the pass gate down on a fast droop. A
second 1 pF sense node drove an lv NMOS detector whose current, mirrored four
times, lifts the pass gate on a fast rise. The fold sink grew to 112 um
(M1 at about 72 uA) for the no-load margin.


.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Load-adaptive node a (kept)
     - Droop and release paths
   * - Undershoot, tt / slow_cold / fast_hot
     - 79.4 / 79.0 / 90.4 mV
     - 98.1 / 75.9 / 130.7 mV
   * - Release peak of VOUT, tt / fast_hot
     - 1.274 / 1.283 V
     - 1.298 / 1.338 V
   * - Inner margin, no load / 5 mA, tt
     - 81 / 55 deg
     - 53 / 45 deg
   * - Outer margin, no load, tt
     - 81.5 deg
     - 71 deg
   * - Inner margin, 5 mA, slow_cold
     - 58 deg
     - 43 deg
   * - Iq, tt
     - 254 uA
     - 284 uA

Each figure comes from `signoff sim` of the loadstep, loop and iq benches on
the candidate's own branch. The droop-path candidate missed the specification's
undershoot at fast_hot and its release peak passed 1.32 V there. Its headroom
point at 5 mA settled in a wrong state (VOUT 1.47 V, node a at VIN), which was
not explained. Its first version, a comparator on the sense node with a
matching release comparator, rang between 0.85 and 1.70 V on the load step,
because the comparator's delay, two integrating nodes (x and the pass gate)
and the 100 uA pull-up make an on-off path oscillate. An hv PMOS injector
from VIN, held at vbp, ran in moderate inversion and rose only from 2.5 to
5.9 uA for a 95 mV droop.

Follower loop damping
---------------------

The follower's own loop is measured by breaking x from xg with the outer
loop held (loop bench, pm_ssf_deg). On the first cut it gave 35.1 degrees
at 123 MHz with no load and 4.0 degrees at 120 MHz at 5 mA (tt). The pass
gate (about 10 pF) and x are two integrators inside the loop, so the phase
is near -180 degrees at the crossover.

A series RC from x to ground (R1, rppd, and C4, cap_cmim, in jorldo_ssf)
makes x resistive above the zero of R1 and C4, which damps the pole pair of
the gate and x without moving the DC gain of the follower. A first try with
ideal elements on a copy of the loop deck (follower loop only, tt, 2 pF)
gave these margins.

.. list-table::
   :header-rows: 1

   * - Follower current
     - Damping resistor
     - No load
     - 5 mA
   * - 20 uA
     - none
     - 35 deg
     - 4 deg
   * - 20 uA
     - 20 kohm
     - 50 deg
     - 17 deg
   * - 20 uA
     - 10 kohm
     - 61 deg
     - 24 deg
   * - 20 uA
     - 5 kohm
     - 71 deg
     - 23 deg
   * - 40 uA
     - 10 kohm
     - 60 deg
     - 28 deg
   * - 40 uA
     - 5 kohm
     - 70 deg
     - 35 deg

The damping fixes the no-load case but not the 5 mA case. At 5 mA the
follower loop gain has a sharp pole pair between 30 and 60 MHz, where the
phase swings by about 200 degrees (at 40 uA and 10 kohm it goes from -3 to
-165 degrees between 30 and 60 MHz). This is the inner loop, which closes
through node a and the pass replica while the follower loop is measured,
and whose own crossover is near 47 MHz. The follower crossover sits above
it, so its margin at 5 mA follows the inner loop's damping rather than the
damping at x.

The follower now runs at 40 uA (M3 8 units) and the pull-up at 120 uA (M1
24 units), so the shunt still carries about 80 uA, and the boot limiter is
34 units to stay 50 uA over the pull-up.

With 5 kohm and 2 pF on the transistors (loop bench, schematic) the follower
margin was 69.4 degrees with no load and 35.1 degrees at 5 mA (tt), but the
inner margin at 5 mA fell from 55.9 to 46.5 degrees at tt and to 41.6
degrees at fast_hot, under the specification's 45 degrees. Between 16 and
100 MHz x is lower in impedance, so the gate is driven less stiffly near the
inner crossover. That version was dropped. The load step held (78.9, 79.8
and 88.4 mV at tt, slow_cold and fast_hot) and Iq rose to 274 uA at tt.

The kept damping is 20 kohm and 2 pF, whose zero is at 4 MHz. At 5 mA the
inner margin stays above 50 degrees with no further unity crossings, where
fast_hot showed two before. The follower margin is met with no load and is
still short at 5 mA. The figures below come from the loop, loadstep and iq
benches on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Follower margin, no load
     - 52.0 deg
     - 53.9 deg
     - 53.0 deg
   * - Follower margin, 0.1 mA
     - 46.6 deg
     - 47.9 deg
     - 47.8 deg
   * - Follower margin, 5 mA
     - 22.9 deg
     - 35.0 deg
     - 21.9 deg
   * - Inner margin, no load
     - 81.6 deg
     - 83.2 deg
     - 79.9 deg
   * - Inner margin, 0.1 mA
     - 75.9 deg
     - 76.6 deg
     - 74.3 deg
   * - Inner margin, 5 mA
     - 53.9 deg
     - 57.9 deg
     - 51.7 deg
   * - Outer margin, no load
     - 81.5 deg
     - 81.4 deg
     - 82.2 deg
   * - Outer margin, 5 mA
     - 87.6 deg
     - 87.2 deg
     - 87.7 deg
   * - Undershoot, 0.1 to 5 mA
     - 78.9 mV
     - 80.3 mV
     - 90.0 mV
   * - Release peak
     - 1.274 V
     - 1.271 V
     - 1.283 V
   * - Quiescent current
     - 274 uA
     -
     -


The loop bench first printed the 5 mA follower margin at tt and fast_hot
as 382.9 and 381.9 degrees, which the pm_ssf row read as met. The phase at
the crossover had been unwrapped past +180 degrees (202.9, which is -157.1),
so the margins are 22.9 and 21.9 degrees. Every margin of the loop and
amplifier benches is now folded into one turn, and the loop-gain tests hold
an inverted loop whose unfolded margin would read 199 degrees.

The undershoot at slow_cold rose from 79.0 to 80.3 mV, just over the 80 mV
budget (the specification's limit is 100 mV), and fast_hot stays over it at
90.0 mV. At 0.1 mA the outer margin is 85.2 to 85.4 degrees. At 1 mA the
inner margin is 59.2 and 58.1 degrees at tt and fast_hot, and the follower
margin 32.3 and 32.8 degrees, which is not held by a row. Every run
above counts no unity crossing after the first in any of the three loops.

The 5 mA follower margin is set by the inner loop's pole pair, so a fix has
to raise the damping of the inner loop near 40 MHz, or move the follower
crossover well above it, without lowering the gate drive at the inner
crossover.

Crossings of the ranges
-----------------------

Each block's shortest bench was run once at the crossings that the three
corners leave out, with ``make records RECORD_VIEW=--schematic`` on the
schematic of the load-adaptive power stage (before the follower-loop and
layout updates). fast_hot_low is ff at 105 C with VIN at 1.62 V and vlogic
at 1.08 V; the other two are typical devices with the resistors and
capacitors at their worst and best case.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - tt_passive_wcs
     - tt_passive_bcs
   * - One-shot pulse after 0.1 us of EN low
     - 2.35 us
     - 3.42 us
     - 2.30 us
   * - Amplifier margin, DC gain (unity feedback)
     - 89 deg, 38.6 dB
     - 89 deg, 67.0 dB
     - 89 deg, 67.0 dB
   * - Comparator offset without mismatch, latch peak
     - -0.21 mV, 1.125 V
     - -0.21 mV, 1.248 V
     - -0.21 mV, 1.251 V
   * - Trim span (smaller side), step
     - 48.0 mV, 3.02 to 3.44 mV
     - 38.8 mV, 2.50 to 2.71 mV
     - 38.8 mV, 2.49 to 2.72 mV
   * - Quiescent current
     - 255 uA
     - 255 uA
     - 252 uA
   * - PSRR at 5 mA, DC / 100 kHz / 1 MHz
     - 97 / 48 / 31 dB
     - 111 / 49 / 32 dB
     - 112 / 50 / 32 dB
   * - Undershoot, release peak
     - 96.6 mV, 1.287 V
     - 74.3 mV, 1.270 V
     - 86.3 mV, 1.278 V
   * - Headroom margin, lv pair
     - -17.7 mV, 1.08 V
     - 16.3 mV, 1.20 V
     - 11.6 mV, 1.20 V
   * - Wake-up error, largest lv pair
     - 1.58 mV, 1.62 V
     - 1.23 mV, 1.80 V
     - 1.23 mV, 1.80 V
   * - VIN ramp of 10 us with EN high: error, VOUT peak
     - 13.7 mV, 1.332 V
     - 1.26 mV, 1.294 V
     - 11.4 mV, 1.328 V
   * - Shutdown: VREF current, VOUT
     - 0.22 uA, 11.7 mV
     - 0.13 nA, 7.7 uV
     - 0.13 nA, 7.7 uV

Three blocks miss at a crossing. The VREF-side swap switches leaked 0.22 uA
from VREF at fast_hot_low, because with a 1.08 V rail their gates sit only
0.12 V below their sources on VREF. A 1u/0.5u switch gave 23 nA there,
but its higher on-resistance let the comparator's kickback settle slowly,
which biased both halves of the comparator bench by -7 mV at slow_cold and
made the wake-up settle on code 12 with 8 mV of error. The switches are now
2u/0.26u, which gives 66 nA at fast_hot_low and a -1.2 mV bias in both halves
at slow_cold (-0.21 mV with the first 0.13 um switch). The case is kept as
the row shutdown_vref_current_low_rails.
The amplifier keeps only 38.6 dB of DC gain at fast_hot_low, because its
folding cascodes lose saturation at 1.62 V when hot; the PSRR there still
meets its rows, and the case is listed on the pending list. The VIN ramp
with EN high misses by 11 to 14 mV at two crossings, as the review of the
changed power stage predicted (V3); it is listed with that finding.

Mode changes
------------

``make records-modes RECORD_VIEW=--schematic`` ran the wake-up bench on the
schematic with the 2u/0.26u VREF-side switches, before the follower damping
was merged. EN was pulled low at 10 us, in the middle of the first search,
and the bench ran to 44 us.

.. list-table::
   :header-rows: 1

   * - Case
     - Final code
     - VOUT error
     - EN to ready
   * - tt, no EN gap (startup bench)
     - 15
     - 1.2 mV
     - 16.0 us
   * - tt, EN low for 0.1 us at 10 us
     - 14
     - 3.8 mV
     - 16.0 us after EN rises again
   * - tt, EN low for 1 us at 10 us
     - 14
     - 3.8 mV
     - 16.0 us after EN rises again
   * - slow_cold, settle count 6
     - 14
     - 3.4 mV
     - 12.7 us
   * - slow_cold, settle count 10
     - 14
     - 3.4 mV
     - 16.7 us
   * - slow_cold, settle count 14
     - 14
     - 3.4 mV
     - 20.7 us

Both short EN gaps restart the one-shot and the FSM cleanly, and the second
wake-up meets the specification's 6 mV, one code lower than the wake-up
without a gap. The settle count does not move the slow_cold result, so the
one-code offset there is not settling. It matches the -1.2 mV that the
comparator bench shows in both swap halves at slow_cold with the
0.26 um VREF-side switches, which the mean of the two searches cannot cancel.
The same runs show the lv shunt at 1.77 V during the EN gap (design review,
V2), and a VIN ramp of 10 us with EN high at slow_cold ends 15 mV off with
VOUT peaking at 1.52 V (V3).

Crossings on the drawn core
---------------------------

``make records`` was run again on commit a9a9221, with the drawn core and
bias cell extracted, the enable sequencing, the 3 pF feed-forward capacitor
and the comparator's slower reset clock. The crossings are those of the
section above.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - tt_passive_wcs
     - tt_passive_bcs
   * - One-shot pulse after 0.1 us of EN low
     - 2.35 us
     - 3.42 us
     - 2.30 us
   * - Amplifier margin, DC gain (unity feedback)
     - 89.1 deg, 38.6 dB
     - 88.7 deg, 67.0 dB
     - 88.5 deg, 67.0 dB
   * - Comparator offset without mismatch, both halves
     - -2.42 mV
     - -1.42 mV
     - -1.42 mV
   * - Comparator kick on VREF, largest lv node
     - 5.68 mV, 1.121 V
     - 4.03 mV, 1.205 V
     - 5.12 mV, 1.207 V
   * - Trim span (smaller side), step
     - 47.2 mV, 2.98 to 3.35 mV
     - 38.8 mV, 2.48 to 2.71 mV
     - 38.8 mV, 2.49 to 2.72 mV
   * - Quiescent current
     - 288 uA
     - 280 uA
     - no figure (see below)
   * - PSRR at 5 mA, DC / 100 kHz / 1 MHz
     - 103 / 49 / 30 dB
     - 108 / 49 / 30 dB
     - 108 / 51 / 30 dB
   * - Undershoot, release peak
     - 87.9 mV, 1.289 V
     - 74.1 mV, 1.275 V
     - 79.6 mV, 1.281 V
   * - Headroom margin, largest lv pair
     - 13.9 mV, 1.08 V
     - 16.5 mV, 1.20 V
     - 16.5 mV, 1.20 V
   * - Wake-up error, code, EN to ready
     - 4.59 mV, 14, 15.8 us
     - 1.23 mV, 15, 17.0 us
     - 3.76 mV, 14, 15.8 us
   * - Wake-up, largest lv pair
     - 1.41 V (shunt)
     - 1.61 V (follower)
     - 1.58 V (follower)
   * - VIN ramp of 10 us with EN high: error, largest lv pair
     - 4.59 mV, 1.38 V
     - 1.23 mV, 1.50 V
     - 3.76 mV, 1.49 V
   * - Shutdown: VREF current, VOUT
     - 0.066 uA, 6.2 mV
     - 0.04 nA, 5.3 uV
     - 0.04 nA, 5.3 uV

Every row that the specification holds is met at the crossings except the
ones already open at the corners (the wake-up lv pairs, and the amplifier's
gain at fast_hot_low). The headroom margin at fast_hot_low rose from -17.7 to
13.9 mV and the VIN ramp error from 13.7 to 4.6 mV with this round's power
stage and sequencing.

Iq at tt_passive_bcs gave no figure. ngspice stops 0.3 us after EN with a
time step too small and names the IREF node, on the extracted core with the
extracted bias cell. Every bias node is settled then, and the nodes that
move fastest are those of the monitor's ready latch, which is flipping
(readyb from 0.93 to 0.65 V in the last 10 ns). On ce885f5 the same run
gives 279.6 uA with the extracted bias cell (section on the time step at
IREF). With the bias cell's
schematic and the extracted core the same bench gives 279.6 uA, and every
other bench at that crossing runs, so the case is on the pending list as a
simulation that does not finish.

The comparator now shows the same offset in both swap halves without
mismatch, -1.4 mV at tt and -2.4 mV at fast_hot_low, where the first cut
had -0.21 mV. An offset common to both halves is not cancelled by the mean
of the two searches, so it goes into the wake-up error (a code lower at
tt_passive_bcs and fast_hot_low). The 6 mV row still holds at every
crossing. The bias came with the 2u/0.26u VREF-side swap switches (section
above, -1.2 mV in both halves at slow_cold). The earlier 0.5 mV ramp gives
-1.21 mV on the same circuit at tt_passive_wcs, and a 2.4 pF cap_cmim from
VREF to ground in a copy of the deck leaves it at -1.42 mV (kick 3.6 mV
instead of 4.0 mV), so it is not the kick on the VREF pin.

Mode changes on the drawn core
------------------------------

``make records-modes`` was run again on commit a9a9221 with the drawn core
and bias cell extracted. EN was pulled low at 10 us, in the middle of the
first search, and the settle count was set in the RTL of a copy of the tree.
Each run also gives the VIN ramp of 10 us with EN high, which the startup
bench runs beside the plain wake-up.

.. list-table::
   :header-rows: 1

   * - Case
     - Final code
     - VOUT error
     - Ready
     - Largest lv pair
   * - tt, EN low for 0.1 us at 10 us
     - 14
     - 3.76 mV
     - 16.4 us after EN rises again
     - 1.59 V (follower)
   * - tt, EN low for 1 us at 10 us
     - 14
     - 3.76 mV
     - 16.4 us after EN rises again
     - 1.59 V (follower)
   * - slow_cold, settle count 6
     - 14
     - 3.41 mV
     - 13.1 us
     - 1.56 V (follower)
   * - slow_cold, settle count 10
     - 14
     - 3.41 mV
     - 17.1 us
     - 1.56 V (follower)
   * - slow_cold, settle count 14
     - 14
     - 3.41 mV
     - 21.1 us
     - 1.56 V (follower)

Both EN gaps restart the one-shot and the FSM cleanly and end on the code
and error of the plain wake-up. The settle count does not move the result at
slow_cold, and with a count of 14 the VIN-ramp wake-up is ready 30.2 us
after EN, inside its 32 us run. The largest lv pairs (1.56 to 1.59 V) are
the follower's and the shunt's wake-up stress that the open row
wakeup_lv_pair holds. The bench takes the largest pair over the whole run,
so these figures do not tell the gap apart from the wake-ups around it.

Swap switches of unequal length
-------------------------------

The VREF-side swap switches are 0.26 um long so that they stay off on a
1.08 V rail, while the VOUT side had kept 0.13 um. The comparator then saw
the same offset in both swap halves (-1.42 mV at tt_passive_wcs and
tt_passive_bcs, -2.42 mV at fast_hot_low), which the mean of the two
searches cannot cancel, and the wake-up at tt ended on code 14 with 3.76 mV
of error. With the VOUT-side switches at 2u/0.26u too, the common offset is
-0.42 mV at fast_hot_low and tt_passive_bcs (comparator bench, single runs,
1 mV steps), and the wake-up at tt ends on code 15 with 1.23 mV (startup,
tt, extracted core). The kick on VREF does not change (5.1 to 5.6 mV).
In the whole run on d5138cb the five mismatch wake-ups end within 0.4 to
1.4 mV (1.0 to 2.8 mV before), and the VIN-ramp wake-ups within 1.2, 1.1 and
1.5 mV at tt, slow_cold and fast_hot.

Extracted undershoot at fast_hot
--------------------------------

With the 0.5 pF C5 the extracted core drooped 104.8 mV at fast_hot (loadstep,
extracted), against 90.0 mV on the schematic. The minimum falls at the end
of the 20 ns edge, where VOUT drops by about 17 mV/ns, so every nanosecond
of delay in the inner loop costs about 15 mV. On the extracted core node a
and the pass gate trail the schematic by about 2 ns (node a at 1.349 V
against 1.335 V, 8 ns into the edge). M1 stays on, and the fold node sags
to 0.116 V at the minimum (0.126 V on the schematic), so the fold sink
leaves saturation briefly but loses only a few percent of its current.

Copies of the extracted netlist were run at fast_hot with a 0.2 ns step
(loadstep deck run directly in ngspice).

.. list-table::
   :header-rows: 1

   * - Extracted netlist copy
     - Undershoot
   * - As extracted
     - 104.7 mV
   * - Schematic
     - 89.8 mV
   * - No wiring capacitance at all
     - 93.7 mV
   * - No wiring on a, fold, vout, gate, x, shunt, limit and xg
     - 96.5 mV
   * - No wiring on node a alone
     - 96.9 mV
   * - C5 at 1, 2, 3 and 4 pF
     - 100.0, 92.7, 87.5, 84.1 mV

Node a carries most of the gap (85 fF, most of it in the 175 um Metal4
trunk between the FVF rows and the follower rows, which the follower's part
of the floorplan sets). A larger C5 was taken instead. Above the zero of gm1
and C5, C5 carries the droop straight into the fold node, so the fast
transconductance into node a rises from gm1 towards gm3. At 3 pF the inner
margin at fast_hot and 5 mA rose from 48.6 to 53.8 degrees (loop, extracted
copy), the no-load inner margin was 74.9 degrees, and no crossing was
added. The follower margin at 5 mA fell from 16.6 to 9.3 degrees, which is
a row already on the pending list. C5 is now 3 pF (44 um square) and costs
no current.

Fold level against temperature
------------------------------

At slow_cold and 5 mA node a sits at 0.204 V, which leaves 0.204 V for the
VDSsat of M3 (0.10 V) and of the fold sink (0.09 V). The fold must sit near
0.10 V there, but above the sink's 0.14 V at fast_hot, so it has to rise
with temperature. The resistor R1 under the M3 bias diode gave a fold level
that did not track (0.141 and 0.140 V at slow_cold and fast_hot, 5 mA,
headroom), and rppd is at its highest at slow_cold. R1 is removed, and the
bias diode M5 runs at a higher current density than M3 (2.2u/1u at 5 uA),
so the fold level is the difference of two gate voltages in weak inversion.
M3 is 96 um and the sink 256 um (in 8 um fingers, so the rows keep their
width), which lowers both VDSsat. The fold is now 0.097, 0.132 and 0.169 V at
slow_cold, tt and fast_hot (5 mA).

A 2.5u/1u bias diode gave 7.0 mV of margin at slow_cold on a copy drawn with
4 um fingers, but only 0.5 mV once M3 and the sink had 8 um fingers,
because the wider fingers moved the fold down by 8 mV (headroom,
slow_cold). A 3u/1u diode put the sink 1.0 mV into triode. 2.2u/1u centres
the fold between the sink and M3 at slow_cold.

The lower fold costs the slow_cold step 5 mV (78.0 mV with the 3 pF C5
alone, 83.0 mV with the new fold level, loadstep, extracted), because the
fold sink now leaves saturation during the droop there, and settling at
slow_cold rose from 0.41 to 0.78 us.

The power stage now gives these figures on the extracted core (headroom
runs the leaf schematics).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Undershoot, 0.1 to 5 mA
     - 76.7 mV
     - 83.0 mV
     - 84.4 mV
     - loadstep
   * - Undershoot of the core alone
     - 76.7 mV
     - 83.1 mV
     - 84.4 mV
     - core_step
   * - Release peak
     - 1.278 V
     - 1.276 V
     - 1.286 V
     - loadstep
   * - Headroom margin, lv pair
     - 16.5 mV, 1.20 V
     - 5.0 mV, 1.10 V
     - 15.3 mV, 1.32 V
     - headroom
   * - Inner, outer, follower margin, no load
     -
     -
     - 69.9, 81.9, 48.6 deg
     - loop
   * - Inner, outer, follower margin, 5 mA
     - 55.4, 85.5, 9.4 deg
     - 59.9, 84.4, 16.8 deg
     - 52.8, 86.1, 8.3 deg
     - loop
   * - Quiescent current
     - 276.0 uA
     -
     -
     - iq

No loop run counted a crossing after the first.

Enable sequencing
-----------------

The regulator starts only when EN is high and VIN is good. jorldo_vinok,
placed in jorldo_analog, compares 0.8 x VIN with VREF and makes the signals
below. The bias mirror still runs from EN alone, so the monitor has its tail
current while VIN rises.

.. list-table::
   :header-rows: 1

   * - Signal
     - Domain
     - Meaning
   * - ``on``
     - vlogic
     - EN, VIN good and a bias-ready delay of EN (0.28 to 0.47 us). It
       starts the one-shot and releases the FSM's reset. Benches wire it
       to the FSM's en input.
   * - ``run``, ``runb``
     - VIN
     - ``on`` shifted to VIN. They take the place of env and envb at the
       core, so the clamps of the pass gate, node a and x, the amplifier's
       power-down and the VOUT discharge follow ``on``.
   * - ``runl``
     - vlogic
     - A full-swing level-down of ``run`` (hv pull-downs into a
       cross-coupled lv PMOS pair, then two inverters). It drives the
       core's en input (shunt cascode and the limiter's gate mux) and lags
       ``run`` by 1 to 2 ns on the rising edge and 0.1 to 0.4 ns on the
       falling edge.

The divider is 41 rppd units of 58 um (about 30 kohm each), switched at its
top by an hv PMOS from VIN and grounded at the tap while EN is low, so no
gate sees VIN in shutdown. The tap sits 8 units below the top. Three units at
the foot are shorted while VIN is low, which puts the hysteresis below the
rising trip. The VREF side of the hv pair sees VREF through 200 kohm of rppd
and loads it with a gate only. The vlogic output ``vinlow`` has a single hv
NMOS pull-down from the VIN domain against a weak lv pull-up, so it reads
"not good" while VIN is missing. The comparator's output is taken on the
VREF side of the pair, so that it stays low while VIN is too low for the
PMOS mirror.

The trips come from the vinok bench, with VIN moving at 10 to 17 mV/us. They
do not move with vlogic (1.08, 1.2 and 1.32 V give the same figures to
0.1 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising trip
     - Falling trip
     - Hysteresis
     - EN to on
   * - tt
     - 1.5516 V
     - 1.5016 V
     - 50.0 mV
     - 355 ns
   * - slow_cold
     - 1.5474 V
     - 1.5032 V
     - 44.2 mV
     - 460 ns
   * - fast_hot
     - 1.5493 V
     - 1.4997 V
     - 49.6 mV
     - 278 ns

Over 20 fixed-seed mismatch samples at tt the rising trip spans 1.5407 to
1.5579 V and the falling trip 1.4922 to 1.5081 V (vinok, rows
vinok_rise_trip_mismatch and vinok_fall_trip_mismatch). The mismatch rows
were run at tt only.

The dropout bench runs the bias cell, the core leaves and the pass device
without the monitor at 1 mA and mid-scale trim, with VIN falling at
8 mV/us. At slow_cold VOUT falls 6 mV below its level at 1.370 V and 12 mV
below at 1.365 V, so the falling trip is 128 mV above the point where the
regulator leaves regulation.

Monitor pull-up set the rising trip
-----------------------------------

The first monitor held its output high with a 0.3u/10u hv PMOS while VIN was
low. Against a tail of about 1.3 uA this pull-up moved the rising trip to
1.613 V and the hysteresis to 95 mV (vinok, tt). A 0.15u/50u device gave
1.570 and 1.517 V with four hysteresis units, and the divider was then set
to 8, 30 and 3 units.

VREF kicked at the EN edges
---------------------------

With the tap grounded by a 0.5u/0.45u device, VREF dipped by 89 mV at the
falling EN edge (vinok, tt), because the tap fell in a few ns and coupled
through the pair into VREF's 10 kohm source. A 0.3u/8u clamp left 32 mV. A
200 kohm rppd in series with the VREF-side gate now keeps the kick at
5.5 to 7.1 mV for a few ns, and the DC load is below 0.1 mV.

runl lagging by 35 to 55 ns
---------------------------

The first runl came from an RC delay of about 50 ns on both edges. On the
falling edge the x clamp pulls x to vlogic while the shunt cascode is still
closed, so the lv shunt turns fully on and pulls the pass gate down against
its clamp. VOUT rose to 1.796 V and the swap switch saw 1.80 V (startup,
tt, EN low for 0.1 us). The cascode must open within a few ns of the clamps,
and runl now lags run only by its level-down and two inverters. The plan
asked for runl to fall only once the pass gate is near VIN, but the gate
cannot reach VIN while the cascode is closed and x is clamped high, so that
order is not possible without changing the follower sheet.

on rising with the bias down
----------------------------

After an EN gap of 0.1 us the monitor kept its decision, so on rose a few ns
after EN while vbn was still near 0 (startup, tt, EN low for 0.1 us). A
bias-ready delay of EN, emptied in a few ns while EN is low, now holds on
for 0.28 to 0.46 us after EN. It did not lower the shunt stress at wake-up
(see below), but it keeps the first edges of run and runl away from a
starting bias.

Monitor read VIN good at 0.73 V
-------------------------------

With the comparator's output on the tap side of the pair, the VIN ramp at
fast_hot raised on at VIN = 0.73 V and VOUT reached 0.105 V before it
(startup, fast_hot, vin_ramp 10 us). At that VIN the PMOS mirror cannot
conduct, while the tap-side NMOS still pulls its drain low, which read as
"good". The output now sits on the VREF side, where the mirror must source
current before it can rise.

Wake-up figures with the sequencing
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Run
     - t_ready
     - Error
     - Code
     - VOUT peak
     - Largest lv pair
   * - tt, EN low for 0.1 us at 10 us
     - 16.44 us
     - 3.77 mV
     - 14
     - 1.202 V
     - 1.768 V (follower)
   * - tt, VIN ramp, EN low for 0.1 us at 10 us
     - 16.44 us
     - 3.77 mV
     - 14
     - 1.201 V
     - 1.757 V (follower)
   * - slow_cold
     - 17.15 us
     - 3.40 mV
     - 14
     - 1.201 V
     - 1.595 V (follower)
   * - slow_cold, VIN ramp
     - 26.25 us from EN
     - 3.40 mV
     - 14
     - 1.201 V
     - 1.509 V (shunt)
   * - fast_hot
     - 15.95 us
     - 1.55 mV
     - 15
     - 1.424 V
     - 1.968 V (follower)
   * - fast_hot, VIN ramp
     - 23.45 us from EN
     - 1.55 mV
     - 15
     - 1.214 V
     - 1.505 V (shunt)

The slow_cold runs used the monitor before its output moved to the VREF
side. With EN low in mid-calibration (tt) the lv shunt sees at most 1.18 V
from the EN fall until on rises again, where it saw 1.77 V before. The lv
shunt still sees 1.71 to 1.87 V a few ns after on rises at every wake-up,
and the follower 1.73 V during the EN gap. At fast_hot VOUT peaks at
1.424 V about 110 ns after on, and on the VIN ramp VOUT reaches 0.105 V
before on rises, while VIN is below the clamps' threshold. These cases are
open. Iq at tt is 277.9 uA (iq bench).

Node a pulled off its clamp before on
-------------------------------------

With the bias running from EN and the power stage held by run, the first
fast_hot wake-up of the merged design peaked at 1.41 V at VOUT, 115 ns after
on (startup, fast_hot, extracted core). Between EN and on the fold sink and
the common-gate device already carried current, so they pulled node a down
to 1.39 V against its 1 um clamp. The follower then lifted x to 1.95 V, and
when run rose the shunt pulled the pass gate down at full strength. An hv
NMOS (M11 in jorldo_fvf, 0.5u/0.45u) now grounds the common-gate bias while
runb is high. Node a stays at VIN until run rises, and the fast_hot peak is
1.2015 V again (startup, fast_hot, schematic). The same run gives these
figures on the extracted core for the other corners.

.. list-table::
   :header-rows: 1

   * - Run (startup)
     - t_ready_us
     - vout_error_mv
     - Code
     - lv_pair_max_v (device)
   * - tt
     - 16.45
     - 3.76
     - 14
     - 1.585 (follower)
   * - tt, VIN ramp
     - 24.65 from EN
     - 3.76
     - 14
     - 1.495 (follower)
   * - slow_cold
     - 17.15
     - 3.41
     - 14
     - 1.565 (follower)
   * - slow_cold, VIN ramp
     - 26.25 from EN
     - 3.41
     - 14
     - 1.525 (follower)
   * - fast_hot (schematic)
     - 15.95
     - 1.54
     - 15
     - 1.765 (shunt)
   * - fast_hot, VIN ramp (schematic)
     - 23.45 from EN
     - 1.54
     - 15
     - 1.380 (shunt)

The wake-up stress is not solved. Once run and runl are high the boot
limiter lets the shunt pull the gate down only slowly, while node a falls
from VIN to 0.6 V in about 30 ns. At fast_hot the follower then carries far
more than the 40 uA sink of x, so x rises with the pass gate to 1.77 V,
onto the gate of the lv shunt. At tt and slow_cold node a falls more
slowly and x drops first, so the follower sees the stress instead.

Clamp of x with VIN absent
--------------------------

With VIN at 0 V, EN low and vlogic up, the x clamp (an hv PMOS from vlogic
with its n-well on VIN) fed 789 uA from vlogic into VIN at fast_hot (shutdown
bench, VIN at 0 V). An hv NMOS from vlogic to x with its gate on runb
replaced a first try that kept the PMOS and fed it from vlogic through an
hv NMOS on VIN: that version held x at only 0 V at slow_cold, where the
follower then saw 1.62 V in shutdown. The NMOS clamp gives 2 nA at fast_hot
with VIN at 0 V and 1.08 V at most on the lv pairs at slow_cold.

Follower loop at 5 mA, second round
-----------------------------------

At 5 mA the follower loop gain has a sharp peak near 30 MHz, about 25 dB
over its flat level, and the phase turns through about 180 degrees across
it. Above the peak the gain falls at about 20 dB a decade with the phase
near -150 degrees, so the crossover near 130 MHz keeps only 23 degrees. The
peak belongs to the inner loop that still closes through node a and the
follower's source while x is held.

The changes below were tried on a copy of the loop deck (tt, 5 mA,
schematic) with ideal elements added at the top level, so each figure moves
only with the change named. The copy gives 22.8 degrees for the unchanged
circuit, as the loop bench does (``signoff sim signoff/jorldo.toml loop
--corner tt --at iload=5e-3 --schematic``).

.. list-table::
   :header-rows: 1

   * - Change
     - Follower margin
     - Follower crossover
   * - none
     - 22.8 deg
     - 129 MHz
   * - 20 uA more follower current, shunt 20 uA less (same Iq)
     - 25.8 deg
     - 128 MHz
   * - 40 uA more follower current
     - 27.3 deg
     - 117 MHz
   * - 10 kohm damping at x
     - 28.7 deg
     - 119 MHz
   * - 20 uA more follower current and 10 kohm at x
     - 30.6 deg
     - 121 MHz
   * - follower 50u instead of 100u
     - 24.1 deg
     - 164 MHz
   * - follower 50u, shunt 20u instead of 40u
     - 29.4 deg
     - 158 MHz
   * - replica 16u instead of 32u
     - 23.5 deg
     - 118 MHz
   * - 5 kohm and 1 pF from node a to ground
     - 31.2 deg
     - 148 MHz
   * - the same, and 6 kohm at x
     - 51.8 deg (inner 49.2 deg at 28.6 MHz)
     - 117 MHz
   * - 10 kohm and 1 pF from node a, 10 kohm at x
     - 36.1 deg (inner 60.1 deg at 31.5 MHz)
     - 131 MHz

A 1 pF capacitor from x to the pass gate was not measured. Its
operating-point transient had not finished after five minutes, and the run
was stopped. Note that such a capacitor closes a positive loop from x through
the gate and the follower's source back to x.

Only the RC at node a removes the peak, because it damps the resonance at
its source. It was drawn in the SSF rows (R2, 5 kohm rppd, and C5, 1 pF
cap_cmim, from node a, with R1 cut to 6 kohm), and DRC and LVS of the core
passed. On the schematic it gave the figures below, and it was taken out
again because of the load step.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Before
     - Node-a RC
     - Bench, corner
   * - Follower margin at 5 mA
     - 22.9, 35.0, 21.9 deg
     - not run, 56.1, 57.9 deg
     - loop, tt, slow_cold, fast_hot
   * - Inner margin at 5 mA
     - 53.9, 57.9, 51.7 deg
     - not run, 55.0, 39.9 deg
     - loop, tt, slow_cold, fast_hot
   * - Inner crossover at 5 mA
     - 46 MHz (tt)
     - 23, 29 MHz (slow_cold, fast_hot)
     - loop
   * - Undershoot
     - 78.9 mV
     - 126.3 mV
     - loadstep, tt
   * - Release peak
     - 1.274 V
     - 1.298 V
     - loadstep, tt

The RC lowers node a's impedance above its zero, which halves the inner
crossover and costs 47 mV of undershoot. A sweep at fast_hot and 5 mA (copy
of the loop deck, ideal resistors) found no setting with both margins at
45 degrees.

.. list-table::
   :header-rows: 1

   * - Damping at x
     - Damping at node a (with 1 pF)
     - Follower margin
     - Inner margin
   * - 10 kohm
     - 5 kohm
     - 45.4 deg
     - 44.4 deg
   * - 8 kohm
     - 5 kohm
     - 50.0 deg
     - 43.3 deg
   * - 8 kohm
     - 3 kohm
     - 55.7 deg
     - 35.4 deg
   * - 12 kohm
     - 3 kohm
     - 47.1 deg
     - 37.3 deg

The follower row therefore stays open. With x held, the pass gate is
driven only through the follower's source, whose pole (gm of the follower
over the gate capacitance, near 13 MHz) is what leaves the inner loop
underdamped. A fix must damp that resonance without lowering node a's gain
near the inner crossover. Follower current alone moves it slowly (27.3
degrees with twice the current, above).

Wake-up race between vbn and vbp
--------------------------------

A short copy of the startup bench (fast_hot, schematic, 3 us) shows why the
lv follower sees 1.94 V after EN. The bias cell brings vbn up first, so the
follower sink pulls x down about 30 ns after EN. Node a stays at VIN until
vbp, and with it the FVF cascode gate vcg, comes up about 90 ns after EN,
because the cascode from the fold node to node a is off until then. While
node a is at VIN the follower is off, the pull-up lifts the gate back to
VIN, and x reaches ground.

.. list-table::
   :header-rows: 1

   * - Time after EN
     - Gate
     - Node a
     - x
     - vbn
     - vbp
     - vcg
   * - 0
     - 1.98 V
     - 1.98 V
     - 1.25 V
     - 0 V
     - 1.98 V
     - 0 V
   * - 40 ns
     - 1.89 V
     - 1.96 V
     - 1.04 V
     - 0.61 V
     - 1.95 V
     - 0.01 V
   * - 60 ns
     - 1.51 V
     - 1.93 V
     - 0.32 V
     - 0.75 V
     - 1.74 V
     - 0.01 V
   * - 90 ns
     - 1.62 V
     - 1.97 V
     - 0.04 V
     - 0.90 V
     - 1.22 V
     - 0.44 V
   * - 110 ns
     - 1.27 V
     - 0.97 V
     - 1.12 V
     - 0.81 V
     - 1.09 V
     - 0.82 V

An interlock that only holds x up does not work. With the follower sink
fed from vbp (a 4u/1u hv PMOS on vbp into a 2u/1u hv NMOS diode), x stayed
at vlogic until vbp was up, the shunt pulled the gate to 0.41 V, VOUT rose
to 1.97 V, and the follower then saw 1.98 V. An hv PMOS diode from node a
to the gate did not change this (1.97 V). Both were tried on the short copy
only. The early fall of x is what stops the shunt, so a fix must hold the
shunt off as long as it holds x up, for example by opening the shunt
cascode and the x clamp on one signal that waits for vbp.

On the schematic the lv shunt reaches 1.34 V (startup, fast_hot,
pair_shunt), because the EN edge kicks x from 1.25 V to 1.34 V while the
clamp still holds it near vlogic, which is 1.32 V at fast_hot. The extracted
core gives 1.285 V there, but 1.50 V at tt and 1.44 V at slow_cold (startup, extracted, without
the follower cascode). The time of that peak was not looked up.

Follower over its rating at fast_hot with no load
-------------------------------------------------

With no load at fast_hot the pass gate sits near 1.65 V and x at the shunt's
threshold, so the lv follower saw 1.3226 V from source to drain (headroom,
fast_hot, leaf schematics). The shunt is now 32u/0.13u instead of 40u, which
lifts x by a few millivolts at every corner. The largest lv pair of the
headroom bench is then 1.32 V at fast_hot, the boot-limiter switch at the
logic rail, and the headroom margin at slow_cold falls from 5.0 to 4.0 mV
(24u gave 2.6 mV). The load step does not move (76.6, 83.1 and 84.4 mV at
tt, slow_cold and fast_hot, loadstep, extracted core), and the follower
margin at 5 mA rises slightly (10.3 and 18.4 degrees at tt and slow_cold,
loop, extracted core).

Planted comparator fault no longer caught
-----------------------------------------

The planted fault that grounds the comparator's tail gate was caught by the
mismatch wake-up row on the first drawn core (11.2 mV on sample 5). In the
whole run on commit dc08764 the same five fixed-seed samples, drawn over the
changed circuit, gave untrimmed errors of only 0.4 to 1.4 mV, so the dead
comparator leaves the code at 16 and every sample inside 6 mV. The
calibrated wake-ups of those samples gave 1.0 to 2.8 mV. The fault stays in
and stands on the pending list as a listed miss. A slip that the five
samples catch whatever their draw would need an error larger than 6 mV
without mismatch in the calibration path, which the deck without mismatch
would then also catch.

Whole-run time
--------------

The whole run on commit dc08764 took 35 minutes on 8 cores against 26 before
the changes of this round. The loop bench at fast_hot and 5 mA took 835 s,
and the loop runs as a group took about a third more than before, because the
extracted core and the new cells add nodes. The loop sweeps now start from a
6 us operating point instead of 12 us (0.3 degree at most at slow_cold with
no load, loop bench), and the VIN-ramp wake-ups stop at 32 us instead of
40 us, since calibration ends by 26.3 us from EN at slow_cold.

The whole run on 6eba89d still took 33 minutes. The loop runs and the 30
comparator samples were about half of its simulation time, and the loop run at
fast_hot and 5 mA alone took 802 s. Each of a loop run's six sweeps repeats
the 6 us operating-point transient, because ngspice redoes the operating
point before every AC analysis of a nonlinear circuit (option noopac is
ignored there), and Newton, gmin and source stepping all fail from the
initial guess even at tt. A 3 us transient is too short, because the
one-shot is still high then (pm_ssf 60.7 degrees against 48.8 at tt with no
load).

The loop bench was tried at reltol 1e-3. On the deck of the whole run it
cut the fast_hot, 5 mA run from 465 to 263 s and moved no margin by more
than 0.0001 degree, but some runs then stopped in their first
operating-point transient (section on the time step at IREF below), so the
bench stays at reltol 1e-4. Its first operating-point transient now runs
12 us instead of 30 us, which gives the same margins at tt and slow_cold
with no load and at fast_hot with 5 mA (loop bench, single runs).

The comparator bench now ramps VOUT by 1 mV a strobe instead of 0.5 mV,
which halves its transient. The offsets of samples 1 to 3 at tt moved by
+0.29 mV each, inside the coarser step, and the quantization adds about
0.01 mV to the 30-sample sigma.

With both changes the whole run on d5138cb took 26 min 57 s on 8 cores
(spec 1183 s, faults 350 s), and the run on b453384 took 21 min 34 s (spec
888 s, faults 326 s), with the same figures. Its comparator offset sigma is 3.53 mV over 30
samples at tt, with the VOUT-side swap switches of the section below.

The whole-circuit benches still simulate the bias cell's schematic, because
the whole set has not been run on its extraction. The drawn bias cell is
judged on its extraction by core_step.

Dropout sweep stopped short
---------------------------

The first dropout bench lowered VIN only to 1.3 V, above the point where
VOUT leaves regulation at tt and fast_hot, so its measures found nothing
there (whole run on 0aa0cd7). VIN now falls to 1.15 V at 16 mV/us, and the
minimum VIN for a 6 mV drop at 1 mA is 1.224, 1.383 and 1.214 V at tt,
slow_cold and fast_hot (dropout bench, leaf schematics). The headroom and
dropout benches now share one netlist of the core from its leaves
(bench/core_leaves.inc).

Follower loop at 5 mA, third round
----------------------------------

The low follower margin at 5 mA belongs to a real pole pair of the closed
regulator. An AC current was injected into x and into the gate with every
loop closed and fb joined (copy of the loop deck, schematic, 5 mA), and an
8-pole rational fit of each response from 5 MHz to 1 GHz was taken. Every
response (x, gate, node a and VOUT, for both injection points) gives the
same pair, at the follower crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - Closed-loop pair
     - Peak of v(x) for a current into x
     - Peak of the gate for a current into the gate
     - Follower margin, crossover
   * - tt
     - 131 MHz, Q 2.1
     - 11.0 kohm at 132 MHz, 22.8 dB over 13 MHz
     - 528 ohm at 129 MHz, 34.7 dB over 13 MHz
     - 21.2 deg, 131 MHz
   * - fast_hot
     - 120 MHz, Q 2.1
     - 13.0 kohm at 120 MHz, 23.9 dB over 12 MHz
     - 584 ohm at 118 MHz, 34.7 dB over 12 MHz
     - 21.1 deg, 119 MHz

The other closed-loop pairs are near 65 MHz with Q 0.8. No closed-loop pole
lies near 30 MHz. The peak of the follower loop gain there is a pole pair of
the regulator with x held, and the fit of the loop gain places it at
31.6 MHz with a real part of +0.6 MHz, so that circuit is unstable. The
phase rises by about 160 degrees across the peak, which is why the loop
bench reads 201 degrees at the crossover. The follower loop must therefore
keep its gain above unity through 30 MHz, and its margin at the crossover
is the damping of the 131 MHz pair.

C5 costs part of the margin. On a copy of the loop deck with C5 at 0.5 pF
(tt, 5 mA, schematic) the follower margin is 27.0 degrees and the inner
margin 53.7 degrees at 41 MHz, against 21.2 and 49.3 degrees at 61 MHz with
3 pF. The rest of the gap to the 10 degrees of the extracted core comes
from the layout. An extracted copy with 0.5 pF was not run.

On the schematic, some runs of the benches stop in their first transient
operating point (timestep too small at node iref): the loop bench at
fast_hot and 5 mA before the change, the loadstep bench at tt with
candidate A below, and the loop bench at tt and at slow_cold, both at 5 mA,
with candidate B. The same decks converge with a 2 ns step in optran
instead of 5 ns. Figures marked "copy" come from such copies, run with
signoff's start-up file.

The changes below were tried on copies of the loop deck (tt, 5 mA,
schematic, ideal added elements unless named).

.. list-table::
   :header-rows: 1

   * - Change
     - Inner margin
     - Follower margin
     - Result
   * - none
     - 49.3 deg
     - 21.2 deg
     -
   * - 0.2 pF from node a to x
     - 1.4 deg
     - 1.2 deg
     - couples the swing of x into node a, dropped
   * - 0.5 pF from node a to x
     - no valid operating point
     -
     - dropped
   * - 0.3 pF from node a to the gate
     - 39.2 deg
     - 8.6 deg
     - dropped
   * - 1 kohm in series with C5
     - 43.7 deg
     - 23.4 deg
     - dropped
   * - 3 kohm in series with C5
     - 41.7 deg
     - 25.7 deg
     - dropped
   * - R1 at 10 kohm
     - 44.6 deg
     - 27.7 deg
     - dropped
   * - 5 pF from the limit node to ground
     - 49.8 deg
     - 27.7 deg
     - bypasses M6 only
   * - 15 pF from the limit node to ground
     - 51.5 deg
     - 25.8 deg
     -
   * - shunt lead, 1 kohm and 2 pF
     - 38.8 deg
     - 49.9 deg
     -
   * - shunt lead, 2 kohm and 1.5 pF
     - 35.1 deg
     - 56.1 deg
     -
   * - shunt lead, 500 ohm and 4 pF
     - 45.5 deg
     - 40.3 deg
     -
   * - shunt lead, 1 kohm and 4 pF
     - 45.9 deg
     - 43.2 deg
     - candidate A
   * - shunt lead, 1.5 kohm and 6 pF
     - 49.5 deg
     - 36.8 deg
     -
   * - shunt lead, 1 kohm and 8 pF
     - 50.5 deg
     - 32.4 deg
     -
   * - shunt lead, 1 kohm and 4 pF, follower at 60 uA
     - 46.4 deg
     - 43.5 deg
     -
   * - shunt lead, 1 kohm and 2 pF, C5 at 0.5 pF
     - 43.3 deg
     - 57.4 deg
     -
   * - shunt lead, 1 kohm and 3 pF, C5 at 1.5 pF (cap_cmim)
     - 50.4 deg
     - 50.8 deg
     - candidate B

The shunt lead puts a resistor between the shunt's source and the limit
node and a capacitor from the shunt's source to ground. Below the zero of
the two the shunt is degenerated, so the follower loop gain there falls by
1 + gm R, and above it the full gm returns. This adds phase at the follower
crossover without touching the inner loop directly, but the lower gain of
the follower loop near the inner crossover drives the gate less stiffly, so
the inner margin falls as the follower margin rises. Note that x rises by
the resistor's drop (0.47 to 0.57 V at tt and 5 mA with 1 kohm). A smaller
C5 raises both margins, and the two changes together gave candidate B.

Both candidates were built in the sheets (R2, rppd 1u by 3.6u, and C5,
cap_cmim, in jorldo_ssf, and for B C5 of jorldo_fvf at 31 um square) and
measured on the benches with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Candidate A (1 kohm, 4 pF)
     - Candidate B (1 kohm, 3 pF, C5 1.5 pF)
     - Bench
   * - Inner, follower, outer margin, tt, no load
     - 78.6, 71.2, 80.3 deg
     - 77.7, 79.7, 81.2 deg
     - loop
   * - Inner, follower, outer margin, tt, 0.1 mA
     - 69.4, 67.1, 83.8 deg
     - 68.2, 75.6, 84.7 deg
     - loop
   * - Inner, follower, outer margin, tt, 1 mA
     - 55.5, 55.0, 85.6 deg
     - not run
     - loop
   * - Inner, follower, outer margin, tt, 5 mA
     - 45.9, 43.3, 85.7 deg
     - 50.2, 51.2 deg (copy)
     - loop
   * - Inner, follower, outer margin, slow_cold, 5 mA
     - 49.1, 68.9, 83.7 deg
     - 46.6, 62.9 deg (copy)
     - loop
   * - Inner and follower margin, fast_hot, 5 mA
     - 44.1, 43.3 deg (copy)
     - 44.2, 49.3 deg (copy)
     - loop
   * - Undershoot and release peak, tt
     - 74.3 mV, 1.274 V (copy)
     - 76.3 mV, 1.276 V (copy)
     - loadstep
   * - Quiescent current, tt
     - 279.5 uA
     - not run
     - iq

Every loop run above counts no unity crossing after the first. Before the
change, the same copies give 74.5 mV and 1.273 V on the load step at tt, and
48.9 and 21.1 degrees at fast_hot and 5 mA.

Candidates A and B do not hold. A misses the follower margin at tt and
fast_hot and the inner margin at fast_hot. B misses the inner margin at
fast_hot by 0.8 degree, and the loop bench could not measure its 5 mA points
at tt and slow_cold. A C5 below 3 pF also gave a larger extracted undershoot
at fast_hot (92.7 mV with 2 pF, extracted copy above), so any version of B
needs the extracted core before it can be judged. Unlike the node-a RC, the
lead lifts the follower margin at 5 mA past 45 degrees without costing
undershoot at tt.

Candidate C is B with the pass replica at 36u instead of 32u, which adds
inner margin at 5 mA as before. It was built in the sheets (R2 and C5 of
jorldo_ssf, M20 at 36u, C5 of jorldo_fvf at 1.5 pF). All loop figures are
from copies of the loop deck with a 2 ns optran step and signoff's start-up
file, in the order inner, follower and outer margin, and no run counts a
unity crossing after the first.

.. list-table::
   :header-rows: 1

   * - Load
     - tt
     - slow_cold
     - fast_hot
   * - No load
     - not run
     - 80.9, 79.6, 79.5 deg
     - 73.8, 80.5, 82.8 deg
   * - 0.1 mA
     - not run
     - 74.4, 75.3, 84.1 deg
     - 64.2, 76.2, 85.2 deg
   * - 1 mA
     - 56.8, 62.3, 86.5 deg
     - not run
     - 51.5, 62.8, 86.8 deg
   * - 5 mA
     - 52.1, 51.0 deg (outer not run)
     - 49.5, 64.8, 85.1 deg
     - 45.6, 49.2 deg (outer not run)
   * - Undershoot, release peak (loadstep copy)
     - 80.2 mV, 1.278 V
     - 189.2 mV, 1.283 V
     - 85.9 mV, 1.284 V

The quiescent current is 279.5 uA (iq bench, tt, schematic), the same as
with candidate A, because neither the lead nor C5 carries current.

C does not hold either. Its load step at slow_cold droops 189.2 mV, against
81.5 mV for the unchanged circuit on the same copy. The likely cause is the
lead's DC drop, which lifts x at slow_cold, where rppd is highest and the
pass gate lowest, and takes the follower's VSD. This was not checked with
the headroom bench. The sheets are therefore unchanged. A next try could
keep the lead's resistance at a few hundred ohms with a larger capacitor,
or give back the x level with a wider shunt, and must run the headroom and
loadstep benches at slow_cold first.

Wake-up edge, node by node
--------------------------

Short copies of the startup deck (3 us, 1 ns steps, leaf schematics) show
that every lv pair over 1.32 V at the wake-up falls in the first 100 ns
after ``on``. Two features set the timing. First, x and node a are both
damped by 20 kohm in series with a large capacitor (R1 and C4 with 2 pF at
x, Ra and Cb with 10 pF at node a), so for tens of nanoseconds each behaves
as a 20 kohm node, and a current step of 40 to 80 uA moves it by 0.8 to
1.6 V. Second, ``on`` releases the x clamp, the node-a clamp and the
common-gate bias within a few nanoseconds of one another.

At tt (``on`` 355 ns after EN) the follower sink pulls x from its clamp
level of 0.78 V to 0.22 V within 18 ns, while vcg is still rising and node a
is still at 1.54 V. The gate is at 1.79 V, so the follower sees 1.57 V from
source to drain. Node a then falls to 0.53 V in the next 10 ns, the follower
turns hard on, and x is lifted to 1.62 V under a gate at 1.64 V, which puts
1.62 V from the shunt's gate to its body at 24 ns. x is back at 0.55 V by
60 ns.

.. list-table::
   :header-rows: 1

   * - tt, time after on
     - Gate
     - Node a
     - x
     - Shunt
     - Limit
   * - 0
     - 1.800 V
     - 1.800 V
     - 0.778 V
     - 0.500 V
     - 0.500 V
   * - 10 ns
     - 1.777 V
     - 1.803 V
     - 0.411 V
     - 0.485 V
     - 0.025 V
   * - 18 ns
     - 1.789 V
     - 1.544 V
     - 0.220 V
     - 0.584 V
     - 0.001 V
   * - 24 ns
     - 1.643 V
     - 1.150 V
     - 1.618 V
     - 0.394 V
     - 0.391 V
   * - 60 ns
     - 1.193 V
     - 0.946 V
     - 0.347 V
     - 0.505 V
     - 0.005 V

At fast_hot (``on`` 278 ns after EN) the same two steps come earlier. x
falls from 0.98 V to 0.53 V in 10 ns, node a falls from 1.96 V to 1.40 V
between 10 and 18 ns, and x is lifted to 1.77 V at 18.5 ns, the shunt's
gate-to-body peak. The shunt and the follower pull the gate to 1.33 V by
50 ns, VOUT reaches 0.5 V by 60 ns, M1 turns on, and node a overshoots to
1.82 V, above the gate. The follower turns off, x falls to 0.15 V and the
pull-up returns the gate to 1.80 V, so the follower sees 1.65 V from
source to drain at 87 ns (1.60 V from gate to drain at 78 ns). The stage
settles by 150 ns.

.. list-table::
   :header-rows: 1

   * - fast_hot, time after on
     - Gate
     - Node a
     - x
     - Shunt
     - Limit
   * - 0
     - 1.980 V
     - 1.980 V
     - 0.981 V
     - 0.437 V
     - 0.437 V
   * - 10 ns
     - 1.911 V
     - 1.962 V
     - 0.534 V
     - 0.619 V
     - 0.181 V
   * - 18.5 ns
     - 1.787 V
     - 1.401 V
     - 1.766 V
     - 0.586 V
     - 0.582 V
   * - 50 ns
     - 1.328 V
     - 1.264 V
     - 0.795 V
     - 0.570 V
     - 0.364 V
   * - 70 ns
     - 1.447 V
     - 1.823 V
     - 0.280 V
     - 0.667 V
     - 0.020 V
   * - 87 ns
     - 1.800 V
     - 1.687 V
     - 0.148 V
     - 0.773 V
     - 0.002 V

A static limiter between the gate and x cannot work on its own. With no
load at fast_hot the follower already sits at 1.32 V in regulation, so a
limiter that holds the wake-up under 1.32 V would conduct in regulation.
The candidates below were first tried on the short copies, with kit devices
added to the copied netlist and ideal elements only where noted.

.. list-table::
   :header-rows: 1

   * - Change on the short copy
     - Follower, tt
     - Shunt, tt
     - Follower, fast_hot
     - Shunt, fast_hot
   * - none
     - 1.570 V
     - 1.618 V
     - 1.652 V
     - 1.766 V
   * - hv NMOS diodes (4u/0.45u) across R1
     - not run
     - not run
     - 1.748 V
     - 1.756 V
   * - two stacked hv NMOS diodes (20u/0.45u) from x to ground
     - not run
     - not run
     - 1.687 V
     - 1.664 V
   * - hv NMOS diodes (20u/0.45u) across Ra
     - 1.572 V
     - 1.615 V
     - 1.436 V
     - 1.764 V
   * - hv PMOS diodes (8u/0.45u, own wells) across Ra
     - 1.571 V
     - 1.615 V
     - 1.436 V
     - 1.763 V
   * - the same, and the x clamp held by an ideal 100 kohm and 0.3 pF
     - 1.418 V
     - 1.612 V
     - 1.244 V
     - 1.761 V
   * - the same, and a 10u/0.45u hv PMOS from x to ground, gate at ground
     - not run
     - not run
     - 1.310 V
     - 1.298 V
   * - the same with the clamp gate on runb, and 1 pF on the hold
     - 1.296 V
     - 1.314 V
     - not run
     - not run

The diodes across R1 and from x to ground fail because, once node a has
fallen, the follower sources more current than these diodes sink below
1.3 V, so x still follows the gate. The hv NMOS diodes across Ra have their
bodies on ground and a source near VIN, so their threshold is raised by the
body effect. Both diode pairs across Ra remove the ring at 50 to 90 ns at
fast_hot, but leave the first 25 ns as they were.

Node-a diodes, an attempt
-------------------------

The first sheet candidate was the hv PMOS diode pair across Ra alone (M12
and M13 in jorldo_fvf, 8u/0.45u, each in its own n-well on its source). Ra
carries no DC current, so the pair is off in regulation at every load. At
tt it left the wake-up where it was, since the tt stress comes in the first
25 ns.

.. list-table::
   :header-rows: 1

   * - Run (startup, tt, schematic)
     - lv_pair_max_v
     - pair_follower
     - pair_shunt
     - vout_error_mv
   * - wake-up
     - 1.615
     - 1.571
     - 1.615
     - 3.76
   * - VIN ramp
     - 1.484
     - 1.484
     - 1.385
     - 3.76


x hold and boot clamp
---------------------

The second sheet candidate keeps the Ra diodes and adds the devices below
to jorldo_ssf.

.. list-table::
   :header-rows: 1

   * - Device
     - Connection
     - Purpose
   * - R3 (rppd 0.5u/191.5u, about 100 kohm), C6 (cap_cmim 25.8 um square, about 1 pF)
     - runb to xhold, xhold to ground, with the gate of the x clamp M15
       moved from runb to xhold
     - The x clamp lets go of x about 100 ns after run rises, once node a
       has fallen, so x cannot drop more than 1.32 V below the gate.
   * - M29 (hv PMOS 1u/0.45u)
     - vin to xhold, gate on run
     - Recharges xhold when run falls, instead of through R3.
   * - M28 (hv PMOS 30u/0.45u, one finger, n-well on x)
     - x to ground, gate on bootb
     - While boot is high, x is held near an hv PMOS threshold when the
       follower lifts it, which keeps the shunt's gate under 1.32 V.
       After boot its gate is at vlogic and it is off.

None of the added devices conducts in regulation. A copy of the headroom
deck that prints their currents at 5, 0.14 and 0 mA gives at most 0.1 fA in
M28 and under 1 aA in M12 and M13 at every corner. The shutdown rows stay
met at all three corners, VIN absent included. In the power stage the
candidate meets the wake-up and the VIN ramp at all three corners. At
fast_hot the rows still miss, on devices outside the SSF (see below).

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - lv_pair_max_v, wake-up
     - 1.294 V
     - 1.306 V
     - 1.348 V (start-up switch)
     - startup
   * - pair_follower, pair_shunt, pair_m1, wake-up
     - 1.294, 1.035, 1.051 V
     - 1.306, 1.035, 1.087 V
     - 1.266, 1.253, 1.012 V
     - startup
   * - lv_pair_max_v, VIN ramp
     - 1.278 V (swap switch)
     - 1.275 V (swap switch)
     - 1.348 V (start-up switch)
     - startup, VIN ramp
   * - pair_follower, pair_shunt, pair_m1, VIN ramp
     - 1.099, 0.990, 1.051 V
     - 1.193, 1.022, 1.087 V
     - 1.266, 0.917, 1.012 V
     - startup, VIN ramp
   * - vout_error_mv, t_ready_us
     - 3.76 mV, 16.45 us
     - 3.41 mV, 17.15 us
     - 1.54 mV, 15.95 us
     - startup
   * - margin_min_mv, lv_pair_max_v
     - 16.5 mV, 1.20 V
     - 4.0 mV, 1.10 V
     - 15.3 mV, 1.32 V
     - headroom
   * - undershoot_mv, release_peak_v
     - 74.4, 1.274
     - 81.4, 1.273
     - 74.6, 1.281
     - loadstep
   * - Inner, outer and follower margin, no load
     - 78.8, 80.3, 49.5 deg
     - 82.3, 78.7, 51.9 deg
     - 73.7, 82.2, 49.5 deg
     - loop
   * - Inner, outer and follower margin, 5 mA
     - 47.3, 85.7, 17.6 deg
     - 51.4, 84.6, 25.5 deg
     - 46.2, 86.4, 15.7 deg
     - loop

Every loop run counts zero extra crossings. The inner margin at 5 mA (47.3
and 46.2 degrees at tt and fast_hot) could not be compared with the circuit
without the candidate, because the loop bench at tt and 5 mA stops with
"timestep too small" on the unchanged schematic (the core of commit b2e46e7
netlisted from its sheets). The README lists 56 and 54 degrees there on the
extracted core.

At fast_hot the largest pair of both rows is the start-up switch (M5 in
jorldo_startup, pair_startup, 1.348 V), and the swap switches follow at
1.322 V (pair_swap2 and pair_swap3). Both are lv devices with a gate on
vlogic, which is 1.32 V at that corner, so they exceed the rating as soon
as a terminal goes a few millivolts below ground or above vlogic. Which
terminal does so was not looked up. The earlier wake-up figures
hid them behind the follower and the shunt. They need their own fix in
those cells, so the candidate's sheet edits are not committed.

Two versions of M28 failed first. With its gate on runb it stayed enabled in
regulation and carried 0.55 uA at fast_hot (x at 0.337 V, headroom copy),
so it now takes bootb. A 10 um M28 (gate on runb) left 1.350 V on the shunt
at fast_hot (startup, schematic, 19 ns after on), because the longer hold
starts x
higher when the follower lifts it. With M28 drawn as three fingers, the
operating-point transient of the loadstep and loop benches at fast_hot
stopped with "timestep too small". One 30 um finger converges.

To rebuild the candidate, place M12 and M13 in jorldo_fvf and the devices
of the table above in jorldo_ssf, then run ``make all``. ``signoff sim
signoff/jorldo.toml startup --corner CORNER -j 1 --samples 0 --schematic``
runs the wake-up and the VIN ramp of one corner.

Time step too small at IREF
---------------------------

Some runs stopped in the operating-point transient (optran) or in a
transient with "Timestep too small; trouble with node iref". The named node
is not the cause. On a copy of the loop deck at fast_hot and 5 mA, with the
extracted bias cell and reltol 1e-3, ``set ngdebug`` shows that the solution
turns to NaN early in the first operating-point transient ("node iref is
nan"), and the table of last node voltages holds NaN at every node that no
source fixes. ngspice's convergence test stops at the first node that fails,
and iref is the first unknown in the node list (vin and vlogic come before it,
but sources hold them). Every run that diverges everywhere therefore names
iref.

The NaN needs the start of optran, where every source is switched on at once
onto the unpowered circuit and the step grows towards the optran step. A plain
transient of the same deck from zero with the same 5 ns step limit (``tran 5n
1u uic``) runs through, and IREF stays below 0.92 V in it. The same
optran with every rppd replaced by an ideal resistor of 260 ohm a square still
gives NaN, so the r3_cmc warnings (V(i1,c) over vmax) are not the cause, and
that run printed none. With the bias cell's schematic put back in the same
copy, optran still turns to NaN, so the drawn bias cell is not needed for the
failure either. These copies ran with the kit's start-up file and one thread.
What is left are the MOS models, which run through
OSDI. A large Newton update in the first steps is the likely trigger, because
a smaller step avoids it, but which device gives the first NaN was not found.

The diode loop at IREF is well damped, so a filter capacitor there is not
needed. On the bias cell alone (tt, 1.8 V, EN high, ideal 10 uA, ``ac`` into
IREF) the impedance of IREF is 11.6 kohm at 1 MHz on both views.

.. list-table::
   :header-rows: 1

   * - Load on vbn
     - Peak, schematic
     - Peak, extracted
   * - none
     - 17.6 kohm at 575 MHz
     - 16.1 kohm at 229 MHz
   * - 0.2 pF
     - 14.9 kohm at 191 MHz
     - 14.9 kohm at 126 MHz
   * - 1 pF
     - 14.4 kohm at 105 MHz
     - 14.3 kohm at 69 MHz

A 2 ns optran step instead of 5 ns avoids the NaN in every case above.
The step only sets how the operating point is approached, so it moves no
figure as long as the end point is the same, and the table below shows that
it is. The loop bench keeps 5 ns for now, because 2 ns costs about 80 % more
time at tt and the whole run is near its 30 minutes. Any run can still hit
the NaN, and the case is on the pending list.

The loop runs below were made with ``signoff sim CONFIG loop --corner CORNER
--at iload=LOAD -j 1 --samples 0``. The extracted bias cell comes from a
scratch copy of signoff/jorldo.toml in which jorldo_bias has the key ``layout
= "build/layout/jorldo_bias.gds"``, and the reltol 1e-3 runs from a scratch
copy of the deck. Margins are inner, outer and follower, in degrees.

.. list-table::
   :header-rows: 1

   * - Run
     - optran step 5 ns
     - optran step 2 ns
   * - fast_hot, 5 mA, extracted bias, reltol 1e-3
     - stops, NaN
     - 53.62, 86.08, 9.25
   * - tt, 0.1 mA, extracted bias, reltol 1e-3
     - stopped (whole-run time above)
     - 67.69, 83.59, 43.76
   * - fast_hot, 5 mA, extracted bias
     - 53.64, 86.08, 9.24
     - 53.64, 86.08, 9.24
   * - fast_hot, 5 mA, ``--schematic``
     - 48.88, 86.38, 21.08
     - 48.88, 86.38, 21.08
   * - tt, no load, bias schematic
     - 74.70, 80.07, 48.78
     - 74.70, 80.07, 48.78
   * - tt, no load, bias extracted
     - 74.60, 80.07, 48.78
     - 74.60, 80.07, 48.78

VOUT at the operating point agrees to 4 nV or better in every pair. The
follower margin at 5 mA is the known miss of pm_ssf. The schematic run at
fast_hot and 5 mA, which had stopped in an earlier run, ran through at 5 ns
on ce885f5 as well. The smaller step costs time. With three runs side by
side, the run at tt with no load took 4.7 minutes against 2.6, and the
schematic run at fast_hot and 5 mA 8.2 against 7.4, and the extracted one
11.0 against 10.1.

The iq bench at the crossing tt_passive_bcs no longer stops on ce885f5 with
the extracted bias cell and core. ``signoff sim CROSSINGS iq --corner
tt_passive_bcs -j 1 --samples 0``, with a scratch copy of
records/crossings.toml that includes the scratch configuration above, gives
279.6 uA, the same as with the bias cell's schematic. That bench starts from
an operating point with EN low and uses no optran, so the optran step does
not touch it, and why it stopped before is not known.

The startup and iq benches use no optran, and their figures at tt are the
same with the bias cell's schematic and its extraction (``signoff sim CONFIG
BENCH --corner tt -j 1 --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bias schematic
     - Bias extracted
   * - vout_error_mv, wake-up and VIN ramp
     - 1.23, 1.23
     - 1.23, 1.23
   * - t_ready_us, wake-up and VIN ramp
     - 16.448, 24.648
     - 16.448, 24.648
   * - lv_pair_max_v, wake-up and VIN ramp
     - 1.591, 1.496
     - 1.589, 1.495
   * - iq_ua
     - 279.54
     - 279.54

The lv pair figures are the known misses of wakeup_lv_pair and
vin_ramp_lv_pair.

One attempt failed. Ramping the sources over the first 1 us of each
operating-point transient (the last optran argument) got rid of the NaN but
reached another state (VOUT 1.143 V at tt with no load and 1.358 V at
fast_hot and 5 mA, with the bias cell extracted), where the sweeps found no
unity crossing. Why the ramp ends there was not looked into.

The other benches that use optran (psrr, loadstep, headroom, dropout,
trim_span and core_step) were not tried with a 2 ns step.

State-space model
-----------------

model/jorldo.va describes the regulator with seven states: two for the
error amplifier, node a and the track node for the FVF block, two for the
super source follower, and VOUT. It follows the state-space model of "A
Direct Feedback FVF LDO for High Precision FMCW Radar Sensors in 65-nm CMOS
Technology" (Section 2.5 and Appendix A) with two changes. The FVF block has
two states and a feed-through term, because node a has a pole, a zero and a
pole (the 20 kohm load returned through 10 pF, and the fold capacitor's
feed-forward), which one pole cannot follow (design review, C4). The output
node is the port itself, so a deck can load it. An eighth state ramps the
reference after EN and takes no part in the small-signal model.

Each block is written as a deviation from the 5 mA operating point of the
fit. With u = vout - set and w = vin - vin0 the states obey::

    EA        ea1' = wp1 (k_ea (vref + voff + trim - fb + psr_ea_in w) - ea1)
              ea2' = wp2 (ea1 - ea2),                 set = ea2 + psr_ea w
    FVF       tau_a node_a' = track + (k_a1 u + ff1 vout + psr_a1 w) / tau_a - 2 zeta_a node_a
              tau_a track'  = k_a u + ff0 vout + psr_a w - node_a
                                                  a = node_a + ffd vout + psr_ad w
    SSF       tau_n ssf1' = ssf2 + psr_ssf1 w / tau_n - 2 zeta ssf1
              tau_n ssf2' = k_ssf a + psr_ssf w - ssf1,  gate = ssf1 + psr_ssfd w
    output    c_out vout' = ipass(vin - gate0 - gate) - i_fvf - g_x vout - iload

In transfer-function form the FVF block gives a = A(s) u + F(s) vout +
P(s) w over the common denominator 1 + 2 zeta_a tau_a s + tau_a^2 s^2, with
A(s) = (k_a + k_a1 s) / D(s), and the follower gives k_ssf / (1 + 2 zeta
tau_n s + tau_n^2 s^2). The pass current follows the EKV law, ispec
ln^2(1 + exp((vsg - vt_p) / (2 n_pass UT))) times (1 + lambda_p (vin -
vout)), so its gm tracks the load from no load (i_fvf, the control
device's 60 uA) to 5 mA. ispec and vt_p are solved so that the law gives
the fitted gm at 5 mA plus i_fvf.

The large-signal parts only serve a chip-level deck. EN high above half of
vlogic (a tanh over 20 mV) switches the model on. While EN is low every
state decays in 50 ns and VOUT is discharged through 1 kohm. After EN rises
the reference ramps up with a 0.3 us time constant, as the boot current
limit ramps VOUT, so VOUT is within 0.1 LSB of VREF 4 us after EN at 1 mA.
Trim bit i counts as high above half of vlogic, and VOUT at DC is VREF +
voff + the sum of step_i (b_i - m_i), where m is code 16.

.. list-table:: Ports of jorldo_model
   :header-rows: 1

   * - Port
     - Use
   * - vin, gnd
     - supply and ground
   * - vout
     - output, 300 pF inside, the deck draws the load
   * - fb
     - sense input, joined to vout by the deck
   * - vref
     - reference
   * - vlogic
     - logic rail, sets the threshold of en and trim
   * - en, trim4 to trim0
     - enable and trim code

.. list-table:: Model parameters, tt fit at 5 mA
   :header-rows: 1

   * - Parameter
     - Meaning
     - Value at tt, 5 mA
     - Block bench
   * - k_ea
     - amplifier DC gain, vref - fb to set
     - 2568 (68.2 dB)
     - amplifier response
   * - wp1, wp2
     - amplifier poles (C1 at set, then the folding node)
     - 1982 rad/s (315 Hz), 2.09e8 rad/s (33 MHz)
     - amplifier response
   * - psr_ea_in, psr_ea
     - supply to the amplifier input and to set
     - -1.35e-5, 1.46e-3
     - amplifier response
   * - tau_a, zeta_a
     - FVF denominator, poles at 0.45 MHz (track) and 34 MHz (node a)
     - 40.9 ns, 4.37
     - FVF response
   * - k_a, k_a1
     - vout - set to node a, DC gain and s term (zero at 0.61 MHz)
     - 2.65, 6.91e-7 s
     - FVF response
   * - ff0, ff1, ffd
     - feed-forward from vout to node a (fold capacitor), with feed-through
     - -1.92, -6.18e-7 s, 1.94
     - FVF response
   * - psr_a, psr_a1, psr_ad
     - supply to node a
     - 0.720, 2.54e-7 s, 0.268
     - FVF response
   * - k_ssf, tau_n, zeta
     - follower gain, natural period (158 MHz) and damping
     - 0.960, 1.00 ns, 0.417
     - follower response
   * - psr_ssf, psr_ssf1, psr_ssfd
     - supply to the pass gate through the follower
     - -0.0418, -1.41e-11 s, 0.0421
     - follower response
   * - c_out
     - output node capacitance
     - 296 pF
     - output node
   * - ispec, vt_p, n_pass
     - EKV law of the pass device (n_pass is set, not fitted)
     - 0.522 mA, 0.573 V, 1.3
     - output node (gm 46.2 mS)
   * - lambda_p, g_x
     - pass output conductance per ampere, and what the rest of the output
       node adds
     - 0.0696 /V, -46 uS
     - output node
   * - i_fvf
     - control device current, the pass current at no load (set, not fitted)
     - 60 uA
     - design value
   * - vin0, vout0, gate0
     - operating point of the fit
     - 1.8, 1.2012, 1.0204 V
     - operating point
   * - voff, step0 to step4
     - offset and trim steps referred to VOUT
     - 0, 2.43 to 38.8 mV (binary)
     - trim_span at tt (38.8 mV over the 16 codes down)

The default values of model/jorldo.va are the tt column. The amplifier,
FVF and follower responses are the per-frequency solves described below,
and the output node is its own fit over the three sweeps.

Fit from block benches
~~~~~~~~~~~~~~~~~~~~~~

model/fit.py writes one deck into the bench's run folder, around the
regulator of the psrr bench with the extracted core at the bench's corner
and 5 mA. It runs three AC sweeps from 10 Hz to 1 GHz: VIN, a series
source at the outer break (vout to fb), and 1 mA of AC load current. The
first starts from a 12 us operating-point transient and the other two from
6 us, as in the loop bench. VOUT and the pass gate at the operating point
are read through two reverse diodes of 1e-30 A, whose operating-point data
ngspice keeps after a sweep (option keepopinfo), so no transient is spent
on a separate operating point. Each sweep saves vin, fb, set, node a, gate,
pgate and vout, so every block sees three independent excitations. At each frequency a least-squares solve gives the
amplifier (set on fb and vin), the FVF block (node a on set, vout and vin)
and the follower (gate on node a and vin). The output node is fitted as
(g_out + s c_out) vout = gm_p (vin - pgate) + gds_p vin - iload with real
constants over the three sweeps up to 10 MHz.

Each block's denominator is found by a grid search over the natural
frequency and damping, with the numerators solved by least squares and the
log of the ratio of model to bench as the error, so magnitude and phase
count alike. Every numerator's constant term is held at the bench's value
at 10 Hz. The supply paths nearly cancel at node a and the pass gate (the
follower passes 0.96 of node a, and node a follows VIN by 0.99), so a 1 %
error in a DC gain moves the PSRR by several dB. The bands are 10 MHz for
the amplifier, 20 MHz for A(s), 100 MHz for the other FVF paths and 180 MHz
for the follower, whose denominator comes from its gain path alone.

fit.py then builds the closed-loop state matrix with fb joined to vout, at
5, 1 and 0.1 mA and at no load, and counts the eigenvalues with a positive
real part (numpy). The bench checks the fit at both crossovers by
comparing the loop gains built from the fitted blocks with those built
from the bench's own block responses, and prints the model's loop gain in
dB where the bench's crosses unity.

The model's PSRR comes from ngspice with the compiled model (build/jorldo.osdi
from `make model`), at 5 mA. The transistors' PSRR is the supply sweep of
the block deck, which is the psrr bench's circuit at the same corner and
load. The bench prints psrr_100k_error_db, the difference at 100 kHz,
and unstable_roots, summed over the four loads.

The figures below come from ``signoff sim signoff/jorldo.toml model
--corner CORNER -j 1 --out build/sim-model-CORNER`` on commit 86a90a7, with
two runs side by side (tt then slow_cold beside fast_hot). Runs of the same
bench code on b2b839b gave the same figures. The core is its extraction,
and the other cells are schematics.

.. list-table:: Model bench, 5 mA fit
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - PSRR at 100 kHz, model / transistors
     - 50.255 / 50.203 dB
     - 44.746 / 44.565 dB
     - 51.544 / 51.615 dB
   * - psrr_100k_error_db (row model_agreement, 3 dB max)
     - 0.051
     - 0.181
     - 0.071
   * - unstable_roots at 5, 1, 0.1 mA and no load (row model_roots, 0 max)
     - 0
     - 0
     - 0
   * - Inner crossover of the block responses, model loop gain there
     - 57.2 MHz, -0.88 dB
     - 50.3 MHz, -0.59 dB
     - 53.9 MHz, -0.48 dB
   * - Outer crossover of the block responses, model loop gain there
     - 0.80 MHz, -0.43 dB
     - 0.80 MHz, -0.23 dB
     - 0.78 MHz, -0.38 dB
   * - PSRR at 1 MHz, model / transistors (stretch, not a row)
     - 31.66 / 30.72 dB
     - 28.59 / 25.73 dB
     - 31.60 / 31.82 dB
   * - Largest real part of a root, 5 mA / no load
     - -4.2e6 / -3.7e6 /s
     - -2.9e6 / -2.8e6 /s
     - -4.9e6 / -4.8e6 /s
   * - Bench time, one core, two runs side by side (86a90a7, b2b839b)
     - 164 s, 131 s
     - 157 s, 128 s
     - 464 s, 347 s

The bench's time is mostly its four operating-point transients, 12 us for
the first sweep and for the transistors' PSRR run and 6 us for the two
later sweeps. Each costs about the same, because the first microseconds
after the sources switch on take most of the steps. On 86a90a7 at fast_hot
the deck's output files came 122, 110 and 106 s apart, and the transistors'
run took 122 s. A scratch copy with 6 us for every transient gave the same
figures at slow_cold and fast_hot (44.569 against 44.565 dB for the
transistors at slow_cold) but saved only about 6 % of the time, so the
bench keeps 12 us. The fast_hot run takes longer than the 5 minutes aimed
at, and only fewer operating points would shorten it. The times vary by
about a third with the load of the machine. The transistors' run has since
gone (section on the whole-run time below), which leaves three.

Limits of the model. Node a's gain and the follower are held at their 5 mA
values at every load, so the root check at light load follows only the
pass device's gm and the output conductance, while the circuit's node-a gain
rises at light load. The follower's supply coupling has a plateau from 0.1
to 10 MHz that its two states do not follow, which leaves the model's PSRR
at 1 MHz up to 2.9 dB off the transistors' (slow_cold). The pass device never leaves
saturation, so the model has no dropout.

The planted fault ea_c1_small (tests/faults/ea_c1_small.patch) draws the
amplifier's C1 bank in the core with 9 um squares instead of 50 um, so C1 is
about 0.5 pF instead of 15 pF. A 24 us transient from zero of the psrr
bench's circuit at tt and 0.1 mA with that extraction (ngspice by hand, on
the header and netlist that signoff wrote for the patched copy) swings VOUT
from 1.09 to 1.38 V between 16 and 24 us, so the regulator oscillates at
light load. The loop bench at tt and 0.1 mA on the same copy found VOUT at
1.109 V at the end of its operating-point transient. At 5 mA it still
settles, and the model bench fits it there. The model then has a pair in
the right half-plane at 0.1 mA and at no load, at every corner.

The table below comes from single runs of the model bench on a copy of the
project with the patch applied and ``make all`` run, with the bench code of
b2b839b. The tt run was repeated on 86a90a7 with the same figures.

.. list-table:: Model bench on the patched copy
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - unstable_roots (row model_roots)
     - 4
     - 4
     - 4
   * - Outer crossover of the block responses
     - 13.4 MHz
     - 12.3 MHz
     - 13.9 MHz
   * - psrr_100k_error_db
     - 0.28
     - 0.58
     - 0.18

Model fit missed the node-a doublet
-----------------------------------

The first fit used a Sanathanan-Koerner iteration over the three FVF paths.
From every start that was tried it ended with poles at 20 and 225 MHz, and
left A(s) 2 dB off at 1 MHz and 4.6 dB off at 100 MHz, because the 2.6 dB
step that the track makes near 0.5 MHz weighs little against the error over
the wide band. The grid search over natural frequency and damping finds the
track pole at 0.45 MHz and node a's pole at 28 to 34 MHz, within
0.5 dB up to 10 MHz. These runs were made by hand at tt with the block deck
on the netlist that signoff writes for the model bench.

Supply paths fitted without their DC level
------------------------------------------

With every numerator free, the follower's gain came out 0.35 dB low and
node a's 0.75 dB low, and the model's PSRR at 100 kHz was 45.3 dB against
the transistors' 50.2 dB (tt). The supply reaches VOUT through the small
difference between node a's 0.99 of VIN, passed on by the follower's 0.96,
and VIN on the pass device's source, so small gain errors there are
multiplied. Holding each numerator's constant term at the bench's value
at 10 Hz brings the model to 50.3 dB.

Injection at the pass gate
--------------------------

The first block deck broke the inner loop at gate and pgate with a series
source, as the loop bench does. The follower then drives the pass gate
through the source, so its output current changes from sweep to sweep, and
the replica, whose gate is on the follower side, feeds node a from a voltage
that the block split does not see. The follower's gain read 9.8 dB at
316 MHz and node a's gain from set 59 dB at 1 GHz, and the output-node fit
of that deck needed a second term in set. A sweep of the load current
replaces it, because it leaves the pass gate, the follower and the replica
as they are in the closed loop. The follower's gain then shows a clean
resonance (+2.1 dB at 100 MHz, -88 degrees at 158 MHz).

Follower poles out of band
--------------------------

With a 100 MHz band and its supply path in the same search, the follower's
poles went to 16 GHz with a damping of 0.02 and a supply numerator of
about 8000 that cancelled its own feed-through. The follower now takes its
denominator from its gain path alone, up to 180 MHz, which gives 158 MHz
and a damping of 0.42 at tt. The closed-loop model at 5 mA then has a pair
at -38 +- j139 MHz (144 MHz, Q 1.9), near the 131 MHz pair with Q 2.1 that
the section "Follower loop at 5 mA, third round" gives at tt on the
schematic.

Output-node term in set came out negative
-----------------------------------------

The output node was first fitted with a term gm_1 set for the control
device, whose drain current leaves VOUT. It came out at -0.37 mS, and with
the control device's current written as 60 uA + gm_1 (vout - set) the
model's pass current at no load fell to 18 nA. The state matrix at no load
then had a root at -7.6e4 /s, and VOUT was still 13 mV high 2 us after a
release to no load. Without the term the model's PSRR at 100 kHz is the
same (50.26 dB at tt), the control device's 60 uA stays a minimum pass
current, and the slowest root at no load is at -3.7e6 /s.

Trim over mismatch
------------------

The trim_model bench (scripts/trim_model.py) gives the trimmed VOUT error of
each mismatch sample from two short transistor benches and the FSM's RTL,
without a whole wake-up. signoff runs it once for each mismatch sample of a
row, at tt.
Each deck that it writes into the run folder includes the sample's
$SIGNOFF_HEADER, which loads the kit's mismatch sections with the sample's
seed, and $SIGNOFF_NETLIST, which holds the extracted jorldo_core and the
other cells. A sample therefore draws the same devices in both decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Measures
     - How
   * - regulator
     - jorldo_analog, loops joined, 1 mA load, VREF 1.2 V behind 10 kohm,
       calibration off
     - VOUT - VREF at code 16 (the amplifier's offset at VOUT), the rise of
       bits 0 to 3 from code 16, the fall from 16 to 15, and the fall of
       bits 0 to 3 from 15
     - a 5 us operating-point transient at code 16 with a 2 ns step, then
       one transient through codes 16, 17, 18, 20, 24, 15, 14, 13, 11 and 7,
       held 1.0 to 1.8 us each. A level is the mean of the code's last 0.2 us. The run
       fails if it differs from the mean of the 0.2 us before by more than
       0.05 mV.
   * - comparator
     - jorldo_swap and jorldo_comparator, kit buffers on strobe, swap and
       cmp_en, VOUT through 1 ohm onto 300 pF, VREF behind 10 kohm
     - the trip point, VOUT - VREF at which dout changes, with swap low and
       with swap high
     - bisection over +-25.6 mV, nine short transients in each swap state
       with one strobe each, dout read as the strobe ends. The resolution is
       0.1 mV, and a trip at the end of the range fails the run.
   * - search
     - jorldo_cal's RTL in Icarus (tb/jorldo_trim_tb.sv)
     - the code that each search and the FSM end at
     - VOUT(code) from the levels above, and a comparator that decides
       against the trip point of its swap state at each strobe

VOUT(code) is built from the measured levels alone. Codes 16 to 31 add the
rise of each bit that is high to the level at 16. Codes 0 to 15 take the
level at 15 less the fall of each bit that is low. The comparator's trips
carry its offset in both swap states, and so any part common to both, such
as a kick on VREF, which the swap cannot cancel. The bench prints
trimmed_error_mv, \|VOUT(final code) - VREF\|, and untrimmed_error_mv,
\|VOUT(16) - VREF\|, with the measured numbers and codes beside them. A
failed simulation, a missing or garbled figure, an unsettled level or an FSM
that does not finish stops it with a non-zero exit.

The rows trim_error and untrimmed_error take 20 samples at tt, the typical
corner where signoff draws a row's samples. ``signoff sim
signoff/jorldo.toml trim_model --corner tt -j 2 --samples 20 --out
build/sim-trim20b`` on commit 79122ee gave the figures below, on the
extracted core with the other cells as schematics. Codes are those of the
first search, the second search and the FSM. Trips are in VOUT - VREF with
swap low and swap high.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset at code 16
     - Trips
     - Codes
     - Untrimmed
     - Trimmed
   * - 1
     - -1.358 mV
     - 1.35, -1.45 mV
     - 17, 15, 16
     - 1.358 mV
     - 1.358 mV
   * - 2
     - 0.788 mV
     - -1.55, 1.35 mV
     - 14, 16, 15
     - 0.788 mV
     - 0.997 mV
   * - 3
     - -1.222 mV
     - -6.55, 6.55 mV
     - 14, 19, 17
     - 1.222 mV
     - 1.395 mV
   * - 4
     - -0.400 mV
     - -2.75, 2.75 mV
     - 15, 17, 16
     - 0.400 mV
     - 0.400 mV
   * - 5
     - 0.582 mV
     - -1.85, 1.85 mV
     - 15, 16, 16
     - 0.582 mV
     - 0.582 mV
   * - 6
     - -7.155 mV
     - 5.25, -5.25 mV
     - 20, 16, 18
     - 7.155 mV
     - 1.842 mV
   * - 7
     - 1.517 mV
     - 0.55, -0.55 mV
     - 15, 15, 15
     - 1.517 mV
     - 1.303 mV
   * - 8
     - 1.906 mV
     - 0.55, -0.65 mV
     - 15, 15, 15
     - 1.906 mV
     - 0.727 mV
   * - 9
     - -2.834 mV
     - 3.75, -3.85 mV
     - 18, 15, 17
     - 2.834 mV
     - 0.378 mV
   * - 10
     - -1.567 mV
     - -6.05, 5.95 mV
     - 14, 18, 16
     - 1.567 mV
     - 1.567 mV
   * - 11
     - 1.455 mV
     - -1.55, 1.45 mV
     - 14, 15, 15
     - 1.455 mV
     - 0.669 mV
   * - 12
     - 3.231 mV
     - -2.95, 2.85 mV
     - 13, 15, 14
     - 3.231 mV
     - 1.402 mV
   * - 13
     - -4.264 mV
     - 5.85, -5.85 mV
     - 20, 15, 18
     - 4.264 mV
     - 0.610 mV
   * - 14
     - -2.217 mV
     - -1.05, 0.95 mV
     - 16, 17, 17
     - 2.217 mV
     - 0.279 mV
   * - 15
     - -1.517 mV
     - -0.95, 0.85 mV
     - 16, 16, 16
     - 1.517 mV
     - 1.517 mV
   * - 16
     - -6.589 mV
     - -1.95, 1.85 mV
     - 17, 19, 18
     - 6.589 mV
     - 1.586 mV
   * - 17
     - 1.970 mV
     - -2.95, 2.85 mV
     - 13, 16, 15
     - 1.970 mV
     - 0.033 mV
   * - 18
     - -2.322 mV
     - 1.75, -1.85 mV
     - 17, 16, 17
     - 2.322 mV
     - 0.035 mV
   * - 19
     - 0.396 mV
     - 5.25, -5.35 mV
     - 17, 13, 15
     - 0.396 mV
     - 1.645 mV
   * - 20
     - 2.346 mV
     - 1.95, -2.05 mV
     - 15, 14, 15
     - 2.346 mV
     - 0.502 mV

The worst trimmed error is 1.842 mV (sample 6) against the 6 mV limit, and
the untrimmed error reaches 7.155 mV on the same sample. Calibration moved
the code on 15 of the 20 samples. On samples 2, 3 and 19 it made the error
larger, by at most 1.25 mV, because the two searches' codes round to a code
on the other side of VREF. That is the 1 LSB quantisation of the rounding
rule, which R3 accepts. The mean of the two trips, the part that the swap
cannot cancel, lies between -0.10 and 0 mV on every sample, within the
bisection's 0.1 mV resolution. The levels moved by 0.005 to 0.013 mV between
their last two windows.

Each sample took 55 to 72 s of one core with two running side by side (10
min 56 s for the 20). In CI the rows add about 22 core-minutes, about 3
minutes on 8 cores if the samples spread over them. The same run on
f101264, before the longer holds and the 2 ns operating-point step, gave the
same codes on 19 samples (sample 15 ended at 17 there, with 0.849 mV) and
trimmed errors within 0.01 mV on the others.

The bench runs at the other corners too, although no row draws samples
there. ``signoff sim signoff/jorldo.toml trim_model --corner
slow_cold,fast_hot -j 2 --samples 4`` on f101264 gave trimmed errors of 0.45
to 1.35 mV at slow_cold and 0.29 to 1.35 mV at fast_hot, with bit 0 steps of
2.19 to 2.44 mV and 2.85 to 3.09 mV. The largest comparator trips, -9.75
and 10.35 mV (slow_cold, sample 3), sent the searches to codes 12 and 20,
whose mean is still 16.

Trim record
~~~~~~~~~~~

``make trim-record`` runs trim_model on 200 samples at tt, then the sweep of
records/trim.toml (VOUT at every code) on five, and writes
build/trim-record/summary.rst with scripts/trim_record.py. The record below
comes from ``make trim-record TRIM_JOBS=8`` in a clean clone of commit
28a3a05, which took 27 min 22 s on 8 cores. Every one of the 200 samples
gave its figures and met the 6 mV of trim_error.

.. list-table::
   :header-rows: 1

   * - Figure, 200 samples
     - Least
     - Mean
     - Sigma
     - Greatest
   * - trimmed_error_mv
     - 0.012
     - 0.887
     - 0.602
     - 2.610
   * - untrimmed_error_mv
     - 0.029
     - 2.794
     - 2.130
     - 9.422
   * - ea_offset_mv
     - -7.155
     - 0.824
     - 3.420
     - 9.422
   * - comparator_trip_mv (swap low)
     - -7.050
     - -0.009
     - 3.020
     - 8.250
   * - comparator_trip_swapped_mv
     - -8.150
     - -0.072
     - 3.021
     - 7.150
   * - step0_mv
     - 2.259
     - 2.515
     - 0.104
     - 2.772
   * - carry_mv (16 to 15)
     - 1.241
     - 2.493
     - 0.425
     - 4.270
   * - settle_residue_mv
     - 0.004
     - 0.010
     - 0.003
     - 0.027
   * - final_code
     - 12
     - 15.39
     - 1.37
     - 18

The worst trimmed error is 2.610 mV (sample 62). Twenty-one samples start
above 6 mV, up to 9.422 mV (sample 180), and each ends at 1.9 mV or less. On
22 samples the trimmed error is larger than the untrimmed one, by up to
2.28 mV (sample 97, from 0.272 to 2.547 mV). There the ideal code lies just
above 16 and the comparator's offset is about one LSB (trips -2.55 and
2.55 mV), so the searches end at 14 and 16 and the rounded mean is 15, the
1 LSB that the rounding rule allows. Sample 62 adds a wide carry step (3.38
mV from 16 to 15) to the same pattern.

The sweep of the record (five samples) found every level settled. Against
the plant that the bench builds from its ten codes, VOUT at codes 12 to 20
differs by 0.010 to 0.016 mV, and over the whole range by 0.81 to 1.10 mV,
at the ends. The step between adjacent codes ranges from 1.79 to 3.03 mV,
the smallest at a carry.

First record, stopped after 128 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first record ran with ``TRIM_JOBS=2`` from commit 16ebccf and was
stopped after 128 samples (1 h 11 min), so that the sweep could still run.
Of the 128, 125 gave figures, with trimmed errors of 0.021 to 2.605 mV.
Three samples of that first record failed.

.. list-table::
   :header-rows: 1

   * - Sample
     - Failure
     - Cause
   * - 78
     - VOUT moved 0.066 mV between the last two windows of code 11
     - the loop settles more slowly on this sample, so 1.2 us after a 2 LSB
       step is not enough for the 0.05 mV check
   * - 122
     - the same, 0.050 mV
     - as sample 78
   * - 113
     - the first operating-point transient stopped with a time step too
       small at node iref
     - the NaN in optran's first steps (section on the time step at IREF)

After the record, the operating-point transient takes a 2 ns step and the
codes are held 0.2 us longer (the notes below). The changed bench, run by
hand in each failed sample's own folder with its header and netlist, gives
figures for all three: trimmed errors of 1.155 mV (sample 78, untrimmed
6.190 mV), 1.063 mV (122, untrimmed 1.793 mV) and 0.456 mV (113, untrimmed
2.969 mV). The whole record on 28a3a05 above then ran through all 200
samples without a failure.

Regulator bench at a 2 ns step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first regulator deck used trim_span's ``tran 2n``, which also limits the
step to 2 ns, and took 58 to 64 s with its 8 us transient. With ``tran 10n
... 0 50n`` the same deck took 25 s at slow_cold on mismatch sample 1, and
its levels agreed with the 2 ns run within 2 uV 1 us after a code change and
within 1 uV after 2 us. A 100 ns limit moved levels by up to 8 uV and was
not kept. The length of the first operating-point transient hardly matters:
5 us and 10 us gave the same levels within 3 uV at slow_cold, and within
1 uV on sample 122 at tt with a 2 ns step, where 5 us saved 22 s of 72. The
operating-point step is 2 ns since the record below, where a 5 ns step
stopped one sample.

Codes held 1 us
~~~~~~~~~~~~~~~

With each code held 1 us, the check on the last two windows failed at code
24 of sample 1 at tt (0.146 mV), because the loop settles with a time
constant of about 0.2 us and code 24 follows a 4 LSB step. Holds of 1.2 us
for steps of up to 2 LSB, 1.4 us for 4 LSB and 1.6 us for the 9 LSB step
left 0.02 to 0.04 mV between the windows on the first 20 samples, but the
record below found two samples at 0.050 and 0.066 mV. The holds are now
0.2 us longer (1.4, 1.6 and 1.8 us), which leaves 0.027 and 0.019 mV on
those two samples.

Steps from mid-scale only
~~~~~~~~~~~~~~~~~~~~~~~~~

The first plant took all five steps at code 16, with bit 4 as the fall from
16 to 0. The VOUT sweep at every code (records/trim.toml, samples 1 and 2 at
tt) put the transistors above that plant at codes 1 to 15, by up to 1.33 mV
on sample 1 and 0.84 mV on sample 2, at code 15. On sample 1 the DAC's step
is about 2.6 mV near mid-scale and 2.8 to 2.9 mV at either end, so steps
taken in one place miss the rest of the range. Bits 0 to 3 stepped up from
0 instead left 1.0 to 1.3 mV at code 15, the other way. The bench now steps
them up from 16 and down from 15, the two codes around which the searches end
for the offsets seen. The sweep then leaves at most 0.014 mV between the
plant and the transistors at codes 12 to 20, and up to 1.09 mV at code 0 and
0.77 mV at code 31 on the same samples.

Calibration bench
-----------------

The cal_bench bench (scripts/cal_bench.py) closes the calibration FSM's RTL
around Verilog-A models of the regulator and the comparator. Each case is a
deck of its own in ngspice. build/jorldo_cal.vvp runs in Icarus through
d_cosim, wired as in the startup bench, and drives the regulator model
(model/jorldo.va, module jorldo_model) and the comparator model
(model/jorldo_comparator.va, module jorldo_comparator_model). The clock is
10 MHz through 100 ohm, EN comes through 1 kohm with 10 ns edges, VREF is
1.2 V behind 10 kohm and VOUT carries 1.2 kohm. boot is a source of the deck,
high for 3 us after each EN rise unless the case says otherwise.

The regulator model gives VOUT = VREF + voff + sum of step_i (b_i - m_i) at
DC, where m is code 16. The bench sets binary steps of one LSB (2.5 mV unless
the case says otherwise) and voff = (16 - x) LSB, so VOUT crosses VREF at the
ideal code x. The comparator model adds its offset at its positive input,
which is VOUT while swap is low. Its latch is a state that tracks the decision
with a 2 ns time constant while strobe and cmp_en are high, holds it while
strobe is low, and is cleared while cmp_en is low. The regulator model is
the state-space model of the section above, with its tt parameters. The
bench was first built on a stand-in with the same ports and parameters that
settled with a 0.2 us time constant.

Each case is checked as follows.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - done
     - done is high at the end, and rose at most 25 us after the last EN rise
   * - code
     - the final code equals the rounding rule's: each search ends at the
       largest code below its threshold (x - offset with swap low, x + offset
       with swap high, 0 if none), and the final code is their mean rounded
       half up
   * - quantisation
     - the final code lies within 1 LSB of x
   * - VOUT
     - \|VOUT - VREF\| over the last 0.5 us is 6 mV or less
   * - comparator off
     - cmp_en and strobe stay low from 0.2 us after done to the end

The bench prints one line for each case, then the name of each failing case,
``failures = N`` and ``cases = M``. A failed simulation or a missing figure
stops it with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Cases
     - Ideal code x
     - Comparator offset
     - Boot
     - Count
   * - Quantisation over the range
     - n + 0.49 and n + 0.99, n from 0 to 31
     - +0.5 and -0.5 LSB
     - 3 us
     - 128
   * - Large offset
     - 9.49, 22.99
     - +4, -4 LSB
     - 3 us
     - 2
   * - Largest step
     - 5.99, 26.49 at 3.5 mV a step
     - +0.5, -0.5 LSB
     - 3 us
     - 2
   * - Longest boot
     - 11.49
     - +0.5 LSB
     - 9.6 us, 3 cycles under the timeout
     - 1
   * - Boot stuck high (timeout) and stuck low
     - 18.99, 14.49
     - -0.5 LSB
     - stuck
     - 2
   * - EN low for 1 us in the first search and in the second
     - 20.49, 7.99
     - +0.5, -0.5 LSB
     - 3 us after each rise
     - 2

With x at n + 0.49 and 0.5 LSB of offset, the first search decides at code n
and the second at code n + 1 with only 0.01 LSB (25 uV) of margin. The
stand-in's residue 1.1 us after an 8 LSB step was about 0.03 LSB, so such a
decision can go the other way. One such decision does not move the rounded
mean (codes n and n, or n - 1 and n + 1, give n as n - 1 and n do), and the
case passes. Only both together would move it, by one code.

``signoff sim signoff/jorldo.toml cal_bench -j 1 --out build/sim-cal`` on
commit 18467c5 gave failures = 0 of 137 cases in 41 s, and again on a8f29ec
in 52 s. Every normal wake-up raised done 16.25 us after EN, the longest
boot 22.85 us after it, boot stuck high 23.15 us after it, through the
timeout, and boot stuck low 13.45 us after it. The largest VOUT error was
2.48 mV (x = 31.99 and the -4 LSB case, one LSB of 2.5 mV less 0.01 LSB).

Those two runs used the stand-in. With the state-space model in its place
(model/jorldo.va of 5ab9171, merged in 2c9ecd3), the same command on 2c9ecd3
gave failures = 0 of 137 cases, with the same done times (16.25, 22.85,
23.15 and 13.45 us) and VOUT errors of at most 2.45 mV.

The planted fault cal_mean_truncated drops the rounding of the mean, so the
final code is the truncated mean. On a copy of the worktree with the patch
applied and ``make rtl model``, the bench gave failures = 118 of 137 cases.
The 19 that still passed have two search codes with an even sum, where
truncation and rounding agree. In six of them (x = 11.49, 12.49, 23.49,
24.49, 27.49 and 28.49) that even sum needs one of the 0.01 LSB decisions
above to have gone the other way, which shows that the margin is really
spent in this bench. ``make rtl-check`` and scripts/cal_reset.py
pass on a clean copy. With the state-space model in place of the stand-in
(a patched copy of 2c9ecd3, ``make all``, then the same command) the fault
fails 131 of 137 cases.

Stand-in output resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stand-in drove VOUT through 1 ohm, which with the bench's 1.2 kohm
load took 1 mV off every level, so a case with the code at x - 0.4 LSB read
1.2000 V instead of 1.2010 V. The stand-in now drives VOUT through 1 mohm.

Model bench stopped on a C1 a hundred times too small
-----------------------------------------------------

A planted C1 drawn with 5 um squares instead of 50 um (a dropped zero,
about 0.15 pF) left the loop gain of the fitted blocks without a unity
crossing in the model bench's sweep, so the bench stopped at tt with "loop
gain has no unity crossing in the sweep" instead of giving a figure
(``signoff sim signoff/jorldo.toml model --corner tt -j 1`` on a patched
copy of 5ab9171). A stopped bench is no catch for a planted fault, so the
fault keeps the 9 um squares, which the transistors show oscillating at
0.1 mA. Such a layout still cannot pass, because a stopped bench fails its
rows.

Whole-run time with the model, trim model, calibration bench and flow
---------------------------------------------------------------------

The whole run of CI on 28a3a05 took 40 min 8 s on 8 cores, over the 30
minutes that CI aims at. The spec check of jorldo took 1642 s and was bound
by simulation time (about 214 core-minutes, the README gives the split), and
its faults 660 s, led by the model bench under ea_c1_small at fast_hot.
Three changes that move no figure followed:

* The model bench took the transistors' PSRR from a fourth ngspice run with
  its own 12 us operating point. The supply sweep of its block deck is the
  same circuit at the same operating point, and in the run folders of
  28a3a05 the two gave the same PSRR at 100 kHz to 0.0001 dB at tt,
  slow_cold and fast_hot. The bench now reads the sweep. At tt it gives
  0.051 dB as before (``signoff sim signoff/jorldo.toml model --corner tt
  -j 1``).
* trim_span reached its operating point through a 30 us transient. With
  12 us, as the loop bench uses, the span is 38.792, 35.790 and 46.201 mV
  at tt, slow_cold and fast_hot against 38.792, 35.790 and 46.200 mV, and
  each step within 1 uV (``signoff sim signoff/jorldo.toml trim_span
  --corner tt,slow_cold,fast_hot -j 3``). Each run took about 3 minutes
  instead of 5.
* ``make test`` runs jorldo_core.toml beside jorldo.toml, because the
  core's DRC, LVS and extraction run on one core.

The whole run of CI on 4b4441f, with the three changes, passed in 35 min
29 s on 8 cores (spec check 1470 s, faults 650 s) and gave the figures of
28a3a05 but the span at fast_hot (46.201 against 46.200 mV). It is still over
30 minutes. The faults hardly moved, and the spec check is still bound by
the loop and wake-up runs, which these changes do not touch.


lv pairs over the load step
---------------------------

The loadstep bench printed VOUT alone, so nothing showed the lv follower on
a release. It now prints the largest terminal pair of three lv devices over
the step (2 to 6 us) and over the release (6 to 10 us):

* the follower, from its gate a, its source and body on the pass gate and
  its drain x,
* the shunt, from its drain shunt, its gate xg (joined to x in the bench),
  its source limit and its grounded body,
* M1, from its gate set, its drain fold, and its source and body on VOUT.

The node lists are those of the startup bench, and match jorldo_ssf,
jorldo_fvf and the devices of the extracted core. The deck parameter
``base_load`` sets the load before the step and after the release. The
locked rows (undershoot, settling, release_peak) keep the 0.1 mA base, and
the project rows hold each pair to 1.32 V with a 0.1 mA base and with no
base load, and the undershoot of the step from no load to 100 mV, at every
corner. The pair lines are tested on known waveforms
(tests/test_loadstep_pairs.py).

The operating point now comes from a 12 us transient instead of 30 us. At
0.1 mA and tt the undershoot, settling and release peak came out the same to
the printed digits (76.625 mV, 0.3865 us and 1.2777 V), and at slow_cold and
fast_hot the same as in the whole run on 4b4441f to its rounding (83.1 and
84.4 mV, 0.78 and 0.37 us, 1.276 and 1.286 V). A run took about 100 s of one
core instead of 140 s. The
step from no load is a second run of the same deck, so that it starts from
its own operating point rather than from the tail of the first release.
The bench thus costs about 600 core-seconds for its six runs instead of
about 420 for three.

The figures below are from ``signoff sim signoff/jorldo.toml loadstep
--corner tt,slow_cold,fast_hot -j 2`` on commit 3c8fcc3, which adds the pass
gate line's wire load, extracted core. On 9a796e6, without the wire load,
every pair was within 2 mV of these and the undershoot within 0.14 mV
(follower on the release 1.3616 and 1.7634 V at fast_hot, undershoot from
no load 84.554, 92.114 and 93.384 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Follower, step and release, 0.1 mA base
     - 0.782, 0.847 V
     - 0.524, 0.520 V
     - 1.261, 1.362 V
   * - Shunt, step and release, 0.1 mA base
     - 0.545, 0.469 V
     - 0.661, 0.587 V
     - 0.611, 0.670 V
   * - M1, step and release, 0.1 mA base
     - 1.072, 1.097 V
     - 1.107, 1.138 V
     - 1.035, 1.055 V
   * - Follower, step and release, no base load
     - 0.825, 1.316 V
     - 0.526, 1.472 V
     - 1.306, 1.765 V
   * - Shunt, step and release, no base load
     - 0.560, 0.477 V
     - 0.680, 0.595 V
     - 0.612, 0.746 V
   * - M1, step and release, no base load
     - 1.072, 1.097 V
     - 1.109, 1.139 V
     - 1.035, 1.055 V
   * - Undershoot from no load
     - 84.6 mV
     - 92.1 mV
     - 93.5 mV

The follower misses its rating on the release at fast_hot with a 0.1 mA
base, and at slow_cold and fast_hot on the release to no load. Its span is
VIN minus two thresholds by construction, and a release drives the pass
gate toward VIN while x stays at the shunt's threshold. Both rows are on the
pending list until the power stage is redesigned. The shunt and M1 keep at
least 0.18 V of margin in every case. The step from no load stays within
100 mV at every corner, with 6.5 mV of margin at fast_hot.

Pass gate line wire load
------------------------

The extracted core keeps the wiring of gate inside the core (about 121 fF),
but not the line from the core to the pass device. The 100 fF that
jorldo_ssf carries on gate is a wire load, which the LVS copy of the
schematic drops, so the benches on the extracted core had nothing for the
line outside the core. jorldo_analog now carries an estimate of it.

The pass device is 4000 um / 0.45 um in 200 fingers of 20 um. With 0.16 um
contacts 0.11 um from the gate, a finger pitch is about 0.9 um, so the
fingers make one row about 180 um long, close to the 168 um width of the
core, beside which it is assumed to sit. The gate strap is taken on Metal2,
2 um wide and fed from one end, 200 um long with the route from the core's
gate port. The capacitances use the kit's Magic extraction rules for the
ngspice style and the resistance its process stack (0.088 ohm per square on
Metal2).

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Estimate
   * - Strap to substrate
     - 200 um by 2 um, 18.2 aF/um2 of area and 34.8 aF/um of fringe on each
       edge
     - 21 fF
   * - Strap to the VIN and VOUT straps
     - 180 um on each side at 0.5 um, 41.0 aF/um over the spacing less
       0.033 um
     - 32 fF
   * - Poly heads and their contact pads
     - 200 heads of about 0.6 um2 and 3 um of edge on field oxide, 87.4
       aF/um2 and 44.5 aF/um, and their Metal1 pads
     - 47 fF
   * - Strap resistance
     - a third of 180 um over 2 um, for a load spread along the row, plus
       the 20 um route, at 0.088 ohm per square
     - 3.5 ohm

The 100 fF is split over the two ends of the line (cparasitic), with the
3.5 ohm (Rparasitic) between them, so both follow the kit's corners. With
about 10 pF of gate the resistance puts a pole near 4.5 GHz, 1.3 degrees at
100 MHz. That hardly matters, but the element costs nothing in run time.

The figures below compare 9a796e6 (no wire load) with 3c8fcc3, extracted
core. The loop figures come from ``signoff sim signoff/jorldo.toml loop
--corner tt --at iload=5e-3 -j 1`` (and fast_hot) on each commit, and the
load-step figures from the loadstep runs of the section above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without the wire load
     - With it
   * - Inner margin at 5 mA, tt and fast_hot
     - 55.96, 53.61 deg
     - 55.18, 52.74 deg
   * - Follower margin at 5 mA, tt and fast_hot
     - 10.24 deg at 116.0 MHz, 9.29 deg at 103.6 MHz
     - 10.95 deg at 114.7 MHz, 10.19 deg at 102.5 MHz
   * - Undershoot at fast_hot, 0.1 mA base and no base load
     - 84.385, 93.384 mV
     - 84.463, 93.516 mV
   * - Follower pair on the release at fast_hot, to 0.1 mA and to no load
     - 1.3616, 1.7634 V
     - 1.3620, 1.7647 V

About 100 fF beside the 10 pF gate moves no margin by more than a degree,
and the lightly damped follower pair stays as it was. The whole loop bench
on 3c8fcc3 (``signoff sim signoff/jorldo.toml loop --corner
tt,slow_cold,fast_hot -j 2``) gives these margins in degrees.

.. list-table::
   :header-rows: 1

   * - Loop, 0 / 0.1 / 1 / 5 mA
     - tt
     - slow_cold
     - fast_hot
   * - Inner
     - 74.7, 67.6, 61.4, 55.2
     - 78.4, 72.0, 64.3, 59.4
     - 69.6, 62.2, 56.8, 52.7
   * - Outer
     - 80.1, 83.6, 85.4, 85.5
     - 78.5, 83.1, 84.9, 84.4
     - 81.9, 84.3, 85.8, 86.1
   * - Follower
     - 49.1, 44.2, 28.6, 11.0
     - 50.9, 45.3, 30.2, 18.9
     - 49.9, 45.5, 29.8, 10.2

Every row of the loop bench that was met is still met, with no extra unity
crossing. The follower margin misses 45 degrees at 5 mA at every corner and
at 0.1 mA at tt, as before, and stays on the pending list under pm_ssf. At
1 mA, which has no row, it is 29 to 30 degrees. The damping of the pair
comes with the redesign of the power stage.

Calibration against a known sense offset
----------------------------------------

Without mismatch the amplifier has almost no offset to remove (1.2 mV at
tt), and the five mismatch samples of startup_mismatch leave 0.4 to 1.4 mV,
so a wake-up with a dead comparator still ends inside 6 mV. The startup
bench therefore places a source, vsense, between VOUT and the amplifier's
sense input fb. It stands for a drop on the sense line outside the macro.
Its value is the deck parameter sense_offset, which is 0 by default, so
every other row keeps its conditions. A positive value puts fb above VOUT.
The loop holds fb at VREF, so +15 mV leaves VOUT about 15 mV low until the
calibration trims it out. The comparator reads VOUT itself.

The expected code comes from the same run and does not use the final code.
The FSM holds code 16 for its start wait and a settling interval before the
first strobe, and holds its second trial code (24 or 8) for a full settling
interval before the second strobe. The bench averages VOUT over the 0.2 us
before each of those strobes and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - untrimmed_mv
     - VOUT at code 16 less 1.2 V
   * - trial_code
     - code held before the second strobe, read from the buffered trim lines
   * - step_mv
     - VOUT step for one code between code 16 and the trial code
   * - expected_code
     - 16 - untrimmed_mv / step_mv, the code at which VOUT crosses 1.2 V
   * - code_error
     - \|code - expected_code\|

The bench takes these figures only when the FSM strobes at least twice
after EN and the trial code moves VOUT. Otherwise the code rows get no
figure, which fails them, while t_ready_us and the error are still printed.
tests/test_startup_measures.py runs the bench's own measure lines on known
waveforms (VOUT 14 mV low at code 16 and 2.5 mV a code, its mirror image, a
single strobe, a DAC that does not move, done that never rises, and VOUT
outside 1 % at the end).

Each search ends at the largest code below the crossing that it sees, so a
working calibration can end almost one step below the expected code. The
limit of one step therefore leaves no margin beyond the search's own
quantisation. A result one code under the largest code below the crossing
always fails it. One code over it passes, and that is also what the
rounded mean gives when the comparator's own offset splits the two
searches (slow_cold, -15 mV: expected 8.99, final 9).

.. list-table::
   :header-rows: 1

   * - Row
     - sense_offset
     - Corners
     - Limit
   * - sense_offset_error
     - +15 mV
     - every corner
     - \|VOUT - VREF\| at most 6 mV
   * - sense_offset_code
     - +15 mV
     - every corner
     - code_error at most 1
   * - sense_offset_error_negative
     - -15 mV
     - tt
     - \|VOUT - VREF\| at most 6 mV
   * - sense_offset_code_negative
     - -15 mV
     - tt
     - code_error at most 1

The final and expected codes have stretch rows of their own beside each code
row. ``signoff sim signoff/jorldo.toml startup --corner tt --samples 0 -j 2``
and the same command with ``--corner slow_cold,fast_hot`` on commit 59e8c9c
gave the figures below (extracted core). The second command also ran the
-15 mV case at slow_cold and fast_hot, which CI does not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - sense_offset
     - untrimmed_mv
     - step_mv
     - Expected code
     - Final code
     - code_error
     - Error
   * - tt
     - +15 mV
     - -13.84
     - 2.540
     - 21.45
     - 21
     - 0.45
     - 1.07 mV
   * - slow_cold
     - +15 mV
     - -13.90
     - 2.346
     - 21.92
     - 21
     - 0.92
     - 2.11 mV
   * - fast_hot
     - +15 mV
     - -13.68
     - 3.011
     - 20.54
     - 20
     - 0.54
     - 1.54 mV
   * - tt
     - -15 mV
     - 16.15
     - 2.493
     - 9.52
     - 9
     - 0.52
     - 1.48 mV
   * - slow_cold
     - -15 mV
     - 16.09
     - 2.297
     - 8.99
     - 9
     - 0.01
     - 0.14 mV
   * - fast_hot
     - -15 mV
     - 16.32
     - 2.964
     - 10.49
     - 10
     - 0.49
     - 1.63 mV

The tt command on ff4478f, whose deck takes these figures only after two
strobes, gave the same figures at tt to the last printed digit.

Without the source (the default runs) the same figures are 15.54, 15.52 and
15.55 for the expected code and 15 for the final code at tt, slow_cold and
fast_hot. The final error at slow_cold with +15 mV, 2.11 mV, is 0.90 of the
2.346 mV step, which agrees with its code_error of 0.92 to within the
curvature of the DAC between codes 16 and 24.

Each run with the source took 207 to 225 s of one core on 59e8c9c (254 and
255 s at tt on ff4478f under a heavier load), so the four runs that CI adds
(+15 mV at every corner, -15 mV at tt) cost about 900 core-seconds.

The planted fault comparator_tail (the comparator's tail gate on gnd) now
aims at sense_offset_error_negative, which runs once, at tt. On copies of
59e8c9c and of ff4478f with the patch applied and ``make all``, ``signoff sim
signoff/jorldo.toml startup --corner tt --samples 0 -j 2`` gave the same
figures:

.. list-table::
   :header-rows: 1

   * - sense_offset
     - Final code
     - Expected code
     - code_error
     - Error
     - t_ready_us
   * - 0
     - 16
     - 15.53
     - 0.47
     - 1.26 mV
     - 16.66
   * - +15 mV
     - 16
     - 21.47
     - 5.47
     - 13.73 mV
     - 29.99
   * - -15 mV
     - 16
     - 9.59
     - 6.41
     - 16.26 mV
     - 29.99

The fault is caught by both -15 mV rows and both +15 mV rows, and still
passes every row of the default run. The second trial code under the fault
is 24 in both cases, the wrong way for -15 mV, but the expected code still
comes out within 0.07 of the clean run's, because it reads only VOUT and
the code lines. The fault's run costs about 225 s of one core, against five
mismatch wake-ups while it aimed at startup_mismatch. The wake-ups that end
15 mV off also show the new t_ready_us reading over its limit.

Wake-up time that can fail
--------------------------

The startup bench used to stop at 26 us with EN at 1 us, and t_ready_us was
the later of the last rise of done and the last instant outside 1 %. Neither
can lie past the stop time, so a rail that never settled read 25 us and met
the 25 us limit of en_to_vout. The bench now stops at 31 us, 30 us after EN.
t_ready_us is the last instant after EN at which done is low or VOUT lies
outside 1 % of 1.2 V. A run that is not ready at its last point therefore
reads the stop time less EN, 30 us, which fails the row, and ready_at_end
prints 0. No measure of done can fail, so a done that never rises gives a
figure and not a void run. The VIN-ramp rows set their own stop at 32 us
with EN at 0.1 us, 31.9 us after EN, and the EN-gap runs of
``make records-modes`` stop at 44 us, 33 us after their last EN rise.

wakeup_error holds \|VOUT - VREF\|, averaged over the last 0.5 us, to 6 mV at
every corner on the default wake-up runs. regulation_typical holds the same
figure at tt only, and until now en_to_vout was the only row of that run at
slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_ready_us
     - wakeup_error
     - Run time
   * - tt
     - 16.45 us
     - 1.23 mV
     - 232 s (219 s before)
   * - slow_cold
     - 17.15 us
     - 1.07 mV
     - 201 s
   * - fast_hot
     - 15.95 us
     - 1.54 mV
     - 190 s

The figures come from the runs of the section above on 59e8c9c, and t_ready
and the error are those of the 26 us runs on 8655a47 at tt (16.448 us,
1.23 mV). The run times are wall times of one core with a second run beside
it on a shared machine, so they show only the order of the cost. The
same four tt runs on ff4478f took 254 to 287 s each under a heavier load. The 5 us
added to every wake-up costs about 13 s a run at tt, or about 100
core-seconds over the three default runs and the five mismatch samples.

Note that the VIN-ramp wake-up at slow_cold reads t_ready_us = 26.25 us,
counted from EN at 0.1 us while VIN is still rising (tt 24.65 us, fast_hot
23.45 us). No row holds that figure, because the specification counts from
EN with VIN up.

Reference current with a compliance
-----------------------------------

Every testbench used to feed IREF from an ideal 10 uA source between VIN and
iref. The node iref has no DC path until the enable latch of jorldo_bias
sets env or envb, so the source then drove 10 uA into the 1 Tohm shunt, and
this was one way for optran's first steps to turn to NaN (Time step too small
at IREF, above). A real reference has a compliance, so every deck now takes
IREF from a 1:1 mirror of two sg13_hv_pmos devices from VIN, written once as
the subcircuit iref_mirror in bench/iref_mirror.inc. The mirror's diode draws
10 uA from an ideal sink. The sink returns its current to VIN, so the VIN
current of a deck still holds the mirrored 10 uA alone, and the iq, shutdown
and vinok benches read the same quantity as before. Every bench that feeds
iref uses the include, and so do the inline decks of model/fit.py and
scripts/trim_model.py.

Both devices are 40u/4u with four fingers. The long channel keeps the error
from the unequal VSD of diode and output small, and the width keeps the
overdrive low, so the output stays within 1 % of its current down to 0.27 V
across it. At VIN = 1.62 V the bias cell holds iref at 0.90 V or less, which
leaves 0.72 V across the output. IREF stays within 0.2 % of 10 uA at every
corner in the table below. The two devices are 160 um2 each, so their
mismatch adds little to the spread of IREF. Note that the mismatch samples
of a whole-circuit deck can differ from the earlier ones with the same seed,
because the mirror's devices come first in the deck and the extracted bias
cell lists its devices in another order than its schematic.

The bench bench/iref_mirror.sp gives the figures below. It feeds the bias
cell from the mirror with EN high, reads the operating point, and sweeps a
second mirror with its output held by a source. The compliance is the
voltage across that output at which the mirror delivers 1 % less than
10 uA. It runs outside CI from records/iref_mirror.toml, at the corners and
at the crossings, in a few seconds a corner. The table comes from
``signoff sim records/iref_mirror.toml iref_mirror --corner CORNER -j 1
--samples 0`` on d29e168.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref
     - IREF
     - Across the output
     - Compliance
   * - tt
     - 0.828 V
     - 10.002 uA
     - 0.972 V
     - 0.235 V
   * - slow_cold
     - 0.898 V
     - 9.987 uA
     - 0.722 V
     - 0.210 V
   * - fast_hot
     - 0.745 V
     - 10.016 uA
     - 1.235 V
     - 0.265 V
   * - fast_cold
     - 0.795 V
     - 10.010 uA
     - 1.185 V
     - 0.203 V
   * - fast_hot_low
     - 0.745 V
     - 10.003 uA
     - 0.875 V
     - 0.265 V

With EN low, envb pulls iref to ground and the whole of VIN lies across the
output, where the mirror gives 10.024 uA at tt. The vinok bench's
off_current_na subtracts an ideal 10 uA from the VIN current, so it now reads
24.2 nA instead of 0.02 nA. That figure has no row, and the 24 nA is the
mirror's, not the monitor's.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

You can repeat each run with ``signoff sim signoff/jorldo.toml BENCH
--corner tt -j 1 --samples 0`` (core_step from signoff/jorldo_core.toml).
"Before" is commit 8655a47 (ideal source, bias cell as a schematic in the
whole circuit). "Mirror" is the mirror with the bias cell's schematic, from a
scratch copy of signoff/jorldo.toml without the bias cell's layout key, run
only for the benches whose figures moved. "After" is commit 2ab8c4c, with
the mirror and the bias cell's extraction. Figures that agree to the digits
that signoff prints in every column are left out, among them every wake-up
figure that a row reads (t_ready_us 16.448 and 24.648 us, vout_error_mv 1.23
mV and code 15 in the wake-up and the VIN ramp), vref_load_mv and the trips
of the monitor.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Before
     - Mirror
     - After
   * - loadstep, undershoot_mv
     - 76.625
     - 
     - 76.685
   * - loadstep, release_peak_v
     - 1.27768
     - 
     - 1.27774
   * - loop, pm_inner_deg, 0 / 0.1 / 1 / 5 mA
     - 74.696, 67.662, 61.643, 55.964
     - 
     - 74.597, 67.688, 61.812, 56.021
   * - loop, pm_ssf_deg, 0 / 0.1 / 5 mA
     - 48.779, 43.763, 10.244
     - 
     - 48.776, 43.758, 10.199
   * - loop, pm_outer_deg, 0 / 0.1 / 1 / 5 mA
     - 80.069, 83.591, 85.370, 85.458
     - 
     - 80.069, 83.591, 85.370, 85.458
   * - psrr, psrr_dc_db
     - 108.19
     - 111.61
     - 111.61
   * - psrr, psrr_100k_db
     - 50.203
     - 50.021
     - 50.001
   * - psrr, psrr_1m_db
     - 30.724
     - 30.358
     - 29.719
   * - startup, lv_pair_max_v, wake-up and VIN ramp
     - 1.5908, 1.4960
     - 
     - 1.5893, 1.4938
   * - iq, iq_ua
     - 279.54
     - 
     - 279.60
   * - trim_span, span_mv
     - 38.792
     - 
     - 38.794
   * - headroom, margin_min_mv
     - 16.470
     - 
     - 16.474
   * - shutdown, vin_current_ua, VIN at 0 V
     - 0.00006
     - 
     - 0.00018
   * - vinok, vref_kick_mv
     - 6.527
     - 6.306
     - 7.120
   * - model, psrr_100k_error_db
     - 0.051
     - 
     - 0.151
   * - trim_model, step4_mv
     - 40.604
     - 
     - 40.606
   * - noise, noise_uv and noise_100k_nv
     - 65.852, 50.185
     - 
     - 66.708, 50.246

No met figure crosses its limit. PSRR moves by more than the others because
the ideal source held IREF free of VIN at every frequency, while the mirror's
output conductance and capacitances pass some of VIN's ripple into iref. At 1
MHz, 0.37 dB of the 1.0 dB comes from the mirror and the rest from the bias
cell's extraction, which also gives the larger VREF kick at the EN edges.
The output noise from 10 Hz to 1 MHz rises by 1.3 % (noise bench of
records/noise.toml at tt, outside CI). The mirror's own noise now reaches
IREF, and the mirror and the extraction were not run apart on this bench.
The shutdown bench's vref_current_ua and vin_current_ua at tt print as "not
measured" in both columns, because a current below 1 nA printed in uA reads
to signoff as a figure without its unit's prefix.

The runs took the times below on one core each, with two queues side by side
and other work on the machine, so differences of 10 % are within their
spread. The mirror adds two devices and two nodes to every deck.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Runs
     - Before
     - After
   * - loadstep
     - 1
     - 144 s
     - 154 s
   * - loop
     - 4
     - 684 s
     - 672 s
   * - startup
     - 2
     - 402 s
     - 435 s
   * - psrr
     - 1
     - 91 s
     - 99 s
   * - iq
     - 1
     - 38 s
     - 40 s
   * - trim_span
     - 1
     - 184 s
     - 181 s
   * - headroom
     - 1
     - 52 s
     - 47 s
   * - shutdown
     - 3
     - 13 s
     - 14 s
   * - dropout
     - 1
     - 31 s
     - 32 s
   * - ea
     - 1
     - 11 s
     - 10 s
   * - vinok
     - 4
     - 42 s
     - 43 s
   * - model
     - 1
     - 78 s
     - 83 s
   * - trim_model, no mismatch
     - 1
     - 50 s
     - 61 s
   * - Total
     - 
     - 1820 s
     - 1871 s

Fast and cold on the drawn cells
--------------------------------

Fast devices at -40 C and 1.98 V is a crossing of the specification's ranges
that the three corners leave out. records/crossings.toml holds it as
fast_cold (ff, 1.98 V, -40 C, passives bcs, vlogic 1.32 V). Before the
reference mirror, the load step there stopped in optran with a time step too
small at iref. On 2ab8c4c, with the mirror and the extracted core and bias
cell, you get the figures below from ``signoff sim records/crossings.toml
BENCH --corner fast_cold -j 1 --samples 0``, the loop one load at a time
with ``--at iload=LOAD``. The 1 ns edges come from a scratch copy of the
loadstep deck.

.. list-table::
   :header-rows: 1

   * - Load step
     - Undershoot
     - Release peak
     - Settling into 2 mV
   * - 0.1 to 5 mA, 20 ns edges
     - 61.7 mV
     - 1.265 V
     - 0.31 us
   * - 0.1 to 5 mA, 1 ns edges
     - 73.9 mV
     - 1.285 V
     - 0.30 us

.. list-table::
   :header-rows: 1

   * - Load
     - Inner margin
     - Outer margin
     - Follower margin
     - Extra crossings
   * - none
     - 71.2 deg
     - 81.1 deg
     - 47.0 deg
     - 0
   * - 0.1 mA
     - 62.2 deg
     - 83.8 deg
     - 41.5 deg
     - 0
   * - 1 mA
     - 57.3 deg
     - 85.3 deg
     - 25.6 deg
     - 0
   * - 5 mA
     - 53.1 deg
     - 85.4 deg
     - 7.8 deg
     - 0

Every run reached its operating point. The follower margin is the known
miss of pm_ssf, and at 5 mA it is the lowest of any condition run so far.
Each loop run took 190 to 210 s on one core, and 701 s at 5 mA. Each load
step took about 135 s.

The mirror does not remove every NaN at the start of optran. The copy of the
loop deck with reltol 1e-3 at fast_hot and 5 mA (Time step too small at
IREF, above) still turns to NaN on 2ab8c4c with a 5 ns step, now with the
mirror's diode node and iref first in the list of NaN nodes. The ideal
source was therefore not the only trigger. The project's reltol of 1e-4
gave no such stop in any run of this section or of the runs at tt.

Bias cell extracted in the whole circuit
----------------------------------------

jorldo_bias has its ``layout`` key in signoff/jorldo.toml since 2ab8c4c, so
every whole-circuit bench and every block bench that instantiates the bias
cell simulates its capacitance-only extraction (31 devices and 118
capacitors) beside the extracted core. The cell's DRC and LVS stay in
jorldo_core.toml. At tt every bench ran on the extraction (Figures before and
after, above). In the three benches that were also run with the mirror on
the bias cell's schematic (loadstep, psrr and vinok), the extraction moves
the undershoot by +0.07 mV, PSRR at 1 MHz by -0.64 dB and the VREF kick at
the EN edges by +0.8 mV.

The loop and startup benches also ran at slow_cold and fast_hot on 2ab8c4c
(``signoff sim signoff/jorldo.toml BENCH --corner CORNER -j 1 --samples 0``,
the loop one load at a time). The table compares them with the whole run of
CI on 4b4441f, where the bias cell was a schematic fed by the ideal source,
at the precision that the README gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, 4b4441f
     - slow_cold, 2ab8c4c
     - fast_hot, 4b4441f
     - fast_hot, 2ab8c4c
   * - Inner margin, 0 / 0.1 / 1 / 5 mA (deg)
     - 78/72/65/60
     - 78.5/71.9/64.8/60.0
     - 70/62/57/54
     - 69.6/62.4/57.3/53.7
   * - Outer margin, 0 / 0.1 / 1 / 5 mA (deg)
     - 78/83/85/84
     - 78.5/83.1/84.9/84.4
     - 82/84/86/86
     - 81.9/84.3/85.8/86.1
   * - Follower margin, 0 / 0.1 / 1 / 5 mA (deg)
     - 51/45/not given/18
     - 50.8/44.9/29.6/18.3
     - 49/45/not given/9
     - 49.4/44.9/28.9/9.3
   * - EN to VOUT within 1 % (us)
     - 17.1
     - 17.15
     - 15.9
     - 15.95
   * - VOUT error after calibration, wake-up and VIN ramp (mV)
     - not given, 1.1
     - 1.07, 1.07
     - not given, 1.5
     - 1.54, 1.54
   * - Largest lv pair, wake-up and VIN ramp (V)
     - 1.57, 1.53
     - 1.564, 1.525
     - 1.83, 1.38
     - 1.842, 1.375

Every extra unity crossing count is 0. The margins agree within the
rounding, and at fast_hot and 5 mA they match the extracted-bias run with
the ideal source in Time step too small at IREF (53.64, 86.08 and 9.24 deg)
to 0.03 deg. The lv pair figures are the known misses of wakeup_lv_pair and
vin_ramp_lv_pair. At fast_hot the wake-up's largest pair is the follower's,
at 1.8304 V on 8655a47, 1.8305 V with the mirror on the bias cell's
schematic and 1.8424 V on 2ab8c4c, so the 12 mV come from the bias cell's
extraction. The loop runs took 145 to 185 s each, and 160 s (slow_cold)
and 562 s (fast_hot) at 5 mA. Each startup run pair took about 415 s.

The five mismatch samples of startup_mismatch at tt give 0.762 to 1.936 mV
after calibration, with codes 13 to 15, against 0.4 to 1.4 mV on 4b4441f
(``signoff sim signoff/jorldo.toml startup --corner tt -j 2 --samples 5`` on
5e18b80, 751 s for seven runs on two cores). The samples are new draws with
the same seeds, because the decks now hold the mirror's devices and the
extracted bias cell, so the spread is not comparable sample by sample. The
trim_model and vinok mismatch rows were not rerun.

Whole-run time with the benches of every state
----------------------------------------------

The four wake-ups against a known sense offset, the longer wake-ups and the
second load step at each corner add about 2,000 core-seconds to the spec
check, and the whole run already took 35.5 minutes on 8 cores (4b4441f) and
29.8 minutes on CI's machine (8655a47). Four changes take that time back
without moving a figure.

* The wake-up and trim-span transients cap their step at 20 ns. Their
  default cap was the 2 ns print step. With 20 ns the wake-up at tt, slow_cold
  and fast_hot gave the same t_ready, error, code and every lv pair to the
  printed digits (pair_startup at slow_cold 1.1127 against 1.1122 V), and the
  trim span the same levels to 0.002 mV. A wake-up takes about 130 to 150 s of
  one core instead of 250 to 300 s.
* The supply-rejection bench takes one 12 us operating point before its sweep
  instead of a 30 us one for a printed VOUT and a second of 12 us. The three
  rejections are the same to 0.01 dB at every corner.
* The load step's operating point takes 12 us instead of 30 us (section lv
  pairs over the load step).
* The comparator fault runs one wake-up instead of five mismatch samples.

A 20 ns step in the loop bench's operating-point transients was tried and
dropped. The margins at tt and 5 mA came out the same to 0.001 degree in 80 %
of the time, but at fast_hot and 5 mA the transient stopped with a time step
too small (node iref with the ideal reference, node xiref.in with the
mirror), as the optran-nan row says. A 3 us transient before each sweep
gave 29.8 instead of 56.0 degrees of inner margin at tt and 5 mA, so the
operating point is not reached by then. Trying Newton first before each
sweep (optran 1 0 0) failed at tt and fell back on the transient, which
made the run longer. The loop bench keeps 5 ns and 6 us.

The figures above come from ``signoff sim`` of the changed benches on a copy
of 8655a47: startup, trim_span and psrr at all three corners, loop at tt and
fast_hot with 5 mA.

The model bench under the planted C1 fault
------------------------------------------

The whole run on 07d4cb4 (the reference mirror, the bias cell's extraction
and the gate line's wire load all in) failed on the planted fault
ea_c1_small. With C1 drawn at 0.5 pF the model bench at tt no longer reached
an operating point: each of the block deck's three operating-point
transients stopped with a time step too small at a 5 ns step, the bench
exited with an error, and signoff counted the fault as not caught instead of
reading model_roots. Before these changes the same fault gave model_roots = 4
at every corner (whole run on 4b4441f). slow_cold and fast_hot still ran on
07d4cb4 and gave 4 each.

The cause is the time step of the operating-point transient (the optran-nan
row), not the fit. The faulted block deck at tt reached its operating point
with a 2 ns step (VOUT 1.2012 V, gate 1.0204 V). The block deck now stops at
the first failed operating-point transient, because ngspice would otherwise
go on through the later sweeps, and runs again with a 2 ns step. The first
log is kept as blocks-5n.log and the bench says that it reran. A failure of
any other kind is not rerun. A run that reaches its operating point at 5 ns,
as every unfaulted corner does, is unchanged.

The whole run on 34aabf7 (``CI=true bash .ci/run`` on a clean clone with an
empty HOME) then caught all four faults, ea_c1_small with model_roots = 4 at
every corner, and passed in 24 min 44 s on 8 cores (spec check 1162 s,
faults 311 s), with every figure the same as on 07d4cb4.

Follower loop at 5 mA, fourth round
-----------------------------------

This round damps the follower pair with a loss on the pass gate that grows
with the load, together with a small lead in the shunt's source, both in
jorldo_ssf. It lifts the follower margin at 5 mA from 22 to 47 deg and
keeps the inner and outer margins, but the load step's release peak is far
over 1.32 V, so the branch that carries it cannot be merged as it is. The load-adaptive follower bias lost earlier, on the
headroom at slow_cold.

The pair can be read from two nodes. The pass gate (Cg, about 10 pF) is fed
by the shunt (gm5, about 1.25 mS at 80 uA) and loses current into the
follower's source (gm2, about 0.8 mS at 40 uA). Node x (Cx, about 0.15 pF)
is fed by the follower and damped by R1 (20 kohm) above the 4 MHz zero of
R1 and C4. With fb held, the characteristic equation is::

   s^2 Cg Cx + s (Cg/R1 + gm2 Cx) + gm5 gm2 + gm2/R1 = 0

It gives a pair at 134 MHz with Q 2.0 (tt, 5 mA), close to the 131 MHz
and Q 2.1 of the fit in the third round. The natural frequency is set by
gm5 gm2 over Cg Cx, and the damping by the two loss terms Cg/R1 and gm2 Cx,
of which the first is about four times the second. A conductance g on the
gate that is not part of the loop adds g Cx to the damping term and leaves
the natural frequency almost where it is, so about 3 mS of gate loss raises
the damping by about 70 %. Extra
follower current raises gm2 in both terms, and the model does not say
whether it helps, so it was measured.

Load-adaptive follower bias, the candidate that lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extra current through the follower was first added on a copy of the loop
deck (tt, 5 mA, schematic) as an ideal sink at x and an equal ideal pull-up
on the gate, so the shunt's current stays at 80 uA.

.. list-table::
   :header-rows: 1

   * - Extra follower current (tt, 5 mA, copy)
     - Inner margin
     - Follower margin
   * - none
     - 48.5 deg
     - 22.1 deg
   * - 100 uA
     - 53.9 deg
     - 31.4 deg at 158 MHz
   * - 300 uA
     - 54.6 deg
     - 35.7 deg at 165 MHz
   * - 150 uA, shunt lead 300 ohm and 6 pF
     - 52.8 deg
     - 45.2 deg
   * - 150 uA, shunt lead 500 ohm and 4 pF
     - 50.8 deg
     - 50.8 deg

The current then came from kit devices on a copy of the headroom deck
(slow_cold, 1.62 V): a 20u/0.45u pass replica (1/200) into a 5-unit hv NMOS
diode, mirrored six times into x and, through an hv PMOS mirror, onto the
gate. At 5 mA it adds 125 uA to the follower, whose VSG then rises, and node
a falls from 0.203 to 0.142 V. The FVF cascode xfvf.xm3 leaves saturation
and the headroom margin falls from 4.13 to -52.1 mV. A 400 um follower
keeps node a at 0.197 V, still 1.4 mV short (with the 300 ohm lead), and
costs the inner loop (30.3 deg inner, 39.3 deg follower at tt and 5 mA,
copy). The follower current at slow_cold and 5 mA is therefore fixed by the
headroom, and this candidate was dropped.

Less shunt current does the opposite of what the model suggests. An ideal
40 uA sink on the gate, which takes the shunt from 80 to 40 uA at 5 mA, gave
39.1 deg inner and 19.2 deg follower margin (tt, copy).

Gate loss with a filtered sink
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pass replica connected as a diode on the gate (M22) is a conductance that
follows the load. Its current is taken back by a second replica (M23, a
quarter of M22) into a diode (M24) and a four times larger sink on the gate
(M25). A 50 kohm and 1 pF filter (R2, C5) between them lets the sink follow
only below about 3 MHz, so above it the diode's gm is a plain loss and
below it the gate's DC level and the shunt's current do not move. The shunt
lead (R3, 200 ohm, between the shunt's source and the boot limiter, and C6
to ground) adds the inner margin back. Its DC drop, with the small
difference between M22 and M25 that the shunt carries, lifts x by 26 mV at
slow_cold and 5 mA, a third of the lift that the 1 kohm lead of the third
round gave.

The sizes were found on copies of the loop deck at 5 mA (schematic, ideal
lead and filter, replica diode and sink 1:1).

.. list-table::
   :header-rows: 1

   * - Gate loss (M22 width), lead, corner
     - Inner margin
     - Follower margin
   * - none, 300 ohm and 8 pF, tt
     - 48.9 deg
     - 32.7 deg
   * - none, 400 ohm and 6 pF, tt
     - 47.4 deg
     - 36.2 deg
   * - 100u, none, tt
     - 46.0 deg
     - 33.3 deg
   * - 200u, none, tt
     - 44.2 deg
     - 43.3 deg
   * - 100u, 300 ohm and 6 pF, tt
     - 47.0 deg
     - 46.7 deg
   * - 200u, 300 ohm and 6 pF, tt
     - 46.9 deg
     - 57.4 deg
   * - 200u, 300 ohm and 6 pF, fast_hot
     - 44.1 deg
     - 56.1 deg
   * - 150u, 300 ohm and 6 pF, M20 at 36u, fast_hot
     - 45.6 deg
     - 51.0 deg

The gate loss buys follower margin and costs a little inner margin, and the
lead capacitor trades the other way. In the sheets (rppd and cap_cmim, M20
at 36u, sink mirror 1:4, R3 at 300 ohm unless named) the loop bench gave
these margins at 5 mA (copies marked).

.. list-table::
   :header-rows: 1

   * - M22, C6
     - tt, inner and follower
     - fast_hot, inner and follower
   * - 140u, 6 pF
     - 47.6, 51.2 deg
     - 43.8, 50.3 deg
   * - 140u, 10 pF
     - not run
     - 45.7, 47.1 deg (copy)
   * - 140u, 15 pF
     - not run
     - 46.7, 44.1 deg (copy)
   * - 200u, 10 pF
     - not run
     - 44.5, 53.8 deg (copy)
   * - 160u, 15 pF
     - 50.0, 44.9 deg
     - 46.2, 46.4 deg
   * - 200u, 15 pF
     - 49.7, 49.1 deg (copy)
     - not run
   * - 180u, 15 pF
     - 49.9, 47.0 deg
     - operating point failed
   * - 180u, 15 pF, R3 at 200 ohm (639150f)
     - 49.4, 46.9 deg
     - 45.2, 48.6 deg

The 300 ohm lead with M22 at 180u lifted x at slow_cold and 5 mA from 0.586
to 0.624 V, which left the follower 1.7 mV in triode (headroom_margin
-1.68 mV, headroom, slow_cold). About 28 mV of that is the lead's drop and
the rest is the shunt carrying the small difference between M22 and M25.
The lead is now 200 ohm, and x sits at 0.612 V. The same version at 300 ohm
also stopped in the loop bench's operating-point transient at fast_hot and
5 mA ("Transient op failed, timestep too small").

The devices added to jorldo_ssf are these.

.. list-table::
   :header-rows: 1

   * - Device
     - Type and size
     - Connection
     - Size reason
   * - M22
     - hv PMOS 180u/0.45u, 9 fingers
     - diode from vin to the gate
     - 1/22 of the pass, so about 225 uA and 3 mS at 5 mA and about 2 uA at
       no load
   * - M23
     - hv PMOS 45u/0.45u, 9 fingers
     - gate on the gate, vin to sense
     - a quarter of M22
   * - M24
     - hv NMOS 20u/1u, 5 fingers
     - diode on sense
     - 2.8 uA/um at 5 mA, near the density of M3
   * - M25
     - hv NMOS 80u/1u, 20 fingers
     - gate to ground, gate on sinkg
     - four times M24, so it takes back M22's current
   * - R2, C5
     - rppd 0.5u/95.8u (49 kohm), cap_cmim 25.8 um square (1 pF)
     - sense to sinkg, sinkg to ground
     - 50 ns, so M25 follows only below about 3 MHz
   * - R3
     - rppd 2u/1.3u (about 200 ohm)
     - shunt source (limit) to the boot limiter's drain (tail)
     - lead, 16 mV of drop at 80 uA
   * - C6
     - cap_cmim 100 um square (15 pF)
     - limit to ground
     - the lead's zero, sized for the inner margin at fast_hot
   * - M20 (changed)
     - hv PMOS 36u/0.45u instead of 32u
     - node-a replica
     - about one degree of inner margin at 5 mA

The node limit stays on the shunt's source, so the wake-up and load-step
benches still probe the shunt's own terminals. The boot limiter's drain is
the new node tail.

The figures below compare the sheets before the change (f1670f4) with the
candidate (639150f), all with ``--schematic``. Loop figures are inner,
follower and outer margin, and no loop run counts a unity crossing after
the first. Where no schematic run was made before the change, the extracted
figures of the whole run on ff6a605 (README) or of the runs named in the
sections above are given.

.. list-table::
   :header-rows: 1

   * - Figure, corner
     - Before
     - Candidate
     - Bench
   * - Margins at 5 mA, tt
     - 48.5, 22.1, 85.7 deg
     - 49.4, 46.9, 85.6 deg
     - loop
   * - Margins at 5 mA, fast_hot
     - 48.1, 22.2, 86.4 deg
     - 45.2, 48.6, 86.3 deg
     - loop
   * - Margins at 0, 0.1 and 1 mA, tt
     - not run (follower 49.1, 44.2, 28.6 deg extracted)
     - 79.4, 55.3, 80.1 / 72.1, 52.0, 83.7 / 60.5, 45.8, 85.5 deg
     - loop
   * - Margins at 0, 0.1 and 1 mA, fast_hot
     - not run (follower 49.9, 45.5, 29.8 deg extracted)
     - 74.3, 57.6, 82.0 / 65.8, 54.6, 84.4 / 55.7, 48.7, 86.0 deg
     - loop
   * - Margins at 0, 0.1, 1 and 5 mA, slow_cold
     - not run (follower 50.9, 45.3, 30.2, 18.9 deg extracted)
     - 83.1, 54.9, 78.5 / 76.6, 50.9, 83.1 / 64.8, 44.9, 85.0 / 58.4, 52.2,
       84.4 deg
     - loop
   * - headroom_margin, headroom_lv_pair, slow_cold
     - 4.13 mV, 1.105 V
     - 2.91 mV (xfvf.xm3), 1.106 V
     - headroom
   * - headroom_margin, headroom_lv_pair, fast_hot
     - 15.3 mV, 1.320 V
     - 15.4 mV, 1.320 V (follower 1.288 V instead of 1.306 V at no load)
     - headroom
   * - Undershoot, 0.1 mA base and no base load, slow_cold
     - 83.2, 92.3 mV extracted
     - 373.4, 452.1 mV
     - loadstep
   * - Release peak and settling, slow_cold
     - 1.276 V, 0.78 us extracted
     - 1.433 V, 0.96 us (1.450 V, 1.04 us from no load)
     - loadstep
   * - Undershoot, 0.1 mA base and no base load, fast_hot
     - 84.5, 93.5 mV extracted
     - 81.2, 89.1 mV
     - loadstep
   * - Release peak and settling, fast_hot
     - 1.286 V, 0.37 us extracted
     - 1.555 V, 0.38 us (1.578 V from no load)
     - loadstep
   * - Follower on the release, slow_cold and fast_hot
     - 1.487, 1.765 V extracted (no base load)
     - 1.620, 1.975 V (no base load)
     - loadstep
   * - Quiescent current, tt
     - 279.6 uA extracted
     - 282.8 uA
     - iq
   * - Follower and shunt at the wake-up, tt
     - 1.589 V (follower) extracted
     - 1.621, 1.674 V
     - startup
   * - en_to_vout, wakeup_error, tt
     - met
     - 16.45 us, 1.23 mV
     - startup
   * - PSRR at DC, 100 kHz and 1 MHz, tt
     - 112, 50, 30 dB extracted
     - 112.2, 50.3, 32.0 dB
     - psrr

The release fails because the sink lags. When the load is let go, the pass
gate must rise by about 0.2 V, M22's current falls at once, but M25 keeps
its 5 mA current of about 225 uA for the filter's 50 ns and more, which is
more than the 120 uA pull-up. The gate stalls and VOUT rises to 1.56 V at
fast_hot. The 373 mV droop at slow_cold was not analysed. The same lag is
the likely cause, with a follower that has only about 11 mV of VDS to spare
at that corner. A copy of the load-step
deck with R2 at 10 kohm (10 ns, fast_hot, 0.1 mA base) gave 80.7 mV and a
release peak of 1.367 V, so a faster filter moves the release the right way
but not far enough. On the loop deck at tt and 5 mA (copy) the same change
gave 47.5 and 46.5 deg of inner and follower margin, against 49.4 and
46.9 deg with 50 kohm. With R2 at about 3 kohm (3 ns) the load step at
fast_hot gave 80.1 mV and 1.321 V, but only on a copy with a 2 ns step in
its operating-point transient, because the 5 ns step ended in NaN. The loop
at fast_hot and 5 mA then fell to 39.2 deg inner and 45.0 deg follower
margin (copy). A filter fast enough for the release takes the inner margin
with it.

The wake-up at tt also got worse. The follower sees 1.621 V against the
1.589 V of the extracted core before the change, and the shunt 1.674 V
(startup, tt, schematic). The cause was not looked into. The follower
margin at slow_cold and 1 mA (44.93 deg) also misses 45 deg, by 0.07 deg.

To rebuild the figures, run ``signoff sim signoff/jorldo.toml BENCH
--corner CORNER -j 1 --schematic`` with loop (``--at iload=...``),
headroom, loadstep (``--at base_load=1e-4,0``), iq, psrr and startup
(``--samples 0``) on 639150f. The figures marked copy come from copies of
the loop and load-step decks that signoff wrote for these runs, with the
named change in the netlist, run by plain ngspice with signoff's start-up
file. They are not part of the product.

A next try must keep the loss from pulling on the gate in a large step. For
example, M25 can take its gate from a faster filter with a clamp that lets
sinkg fall at once, or M22 and M25 can be smaller with the shunt lead
carrying more of the margin, which needs the x level at slow_cold given
back by a wider shunt.
