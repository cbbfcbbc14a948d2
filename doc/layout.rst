Core layout
===========

jorldo_core is drawn by one Magic script, layout/jorldo_core.tcl, from the
kit's device generators. The script places and wires devices and does no
routing search. It holds the error amplifier, the trim DAC, the FVF and the
super source follower, each in a procedure of its own, and stacks them from
the bottom up: trim DAC, error amplifier, FVF, follower. Nets that stay inside
the amplifier, the FVF and the follower are wired in a trunk field right
beside the devices. The pass device and the 300 pF output capacitor stay
kit devices in the schematic above the core.

.. image:: jorldo_core_layout.png
   :width: 300

Building
--------

``make layout`` writes build/layout/jorldo_core.gds,
build/jorldo_core_lvs.spice and build/layout/jorldo_bias.gds. The latch-up
tie reach and the wide-metal spacings are judged by the kit's DRC deck
under signoff, with the other rules. ``make layout-picture`` renders
doc/jorldo_core_layout.png. One block can be drawn alone as a cell of its
own, with the block's ports, for example::

    make build/layout/jorldo_ea.gds build/jorldo_ea_lvs.spice

The cell names jorldo_ea, jorldo_trim_dac, jorldo_fvf and jorldo_ssf are
accepted. GDS files are build products and are never committed.

Magic writes rppd without its EXTBlock layer (111/0), so
scripts/add_extblock.py adds it over every resistor body and head after
Magic has written the GDS. Without it the resistors are no devices to LVS.

The LVS schematic is the core netlist without its cap_cpara wire loads,
which are ideal elements and stand for the wiring that is now drawn.

Rows, channels and trunks
-------------------------

Every block is a set of device rows. Each MOS has its gate pads at the
bottom. Gates drop on Metal2 into the gate channel under the row, and
source and drain columns rise on Metal2 into the contact channel above it.
A channel gives every net that it carries one horizontal Metal3 track. A net
that appears in more than one channel, or is a port, gets a vertical Metal4
trunk, and its tracks end on the trunk. Supplies, bias lines, set, envb and
the DAC's own nets have their trunks to the right of all blocks. Every port
of jorldo_core is labelled on its trunk in the top cell. vbnc drives no
device in the core, so it is labelled on a short trunk stub of its own.

Devices narrower than 1 um have their vias lifted clear of the device on a
Metal1 stub, because the kit's own vias crowd the gate pad at that width.
Fingers on one gate net share a Metal1 gate strap with a single via,
because separate pads at 0.13 um gate length violate M1.b.

The follower (M2 of jorldo_ssf) has one via at the top of each contact
column instead of Metal2 along the whole 10 um finger, and its risers start
there. Its columns alternate x and the pass gate, so full-length Metal2
doubled their coupling. Where a channel carries both x and gate, their
tracks are placed two pitches apart.

NMOS rows sit inside a substrate guard ring tied to gnd. PMOS rows sit in an
n-well with its own tap ring, tied to the body net: vin for the hv PMOS,
vlogic for the logic PMOS, vout for the FVF control device, the gate node
for the follower and x for the boot clamp (M28). The two node-a diodes of
the FVF (M12 and M13) have a well each, on a and on track, which are their
sources. The trim DAC also has a substrate tap strip under each
unit row.

Trunk field
-----------

The fast nets of the power stage (a, fold, gate, x, xg, shunt, limit and
replica) and its other own nets, including the ports vout, en, boot and env
that reach no other block, have their trunks in a field just right of the
widest amplifier, FVF or follower row, about 38 um from the cell's left
edge. Each net has a fixed slot in that field, and the fastest nets take the
slots nearest the devices, so their tracks are no longer than the rows
themselves. The vout trunk is placed between the gate and x trunks as a
shield, since vout is quiet at the follower's frequencies. The amplifier's own nets, foldp, foldn, fb and vref take the
slots after them. set keeps its trunk on the right, because a strap back to
the field would land on the ground plate of the amplifier's MIM bank.

The rows are kept small, because every track runs to the field:

* the node-a rppd resistor stands on a row of its own under the FVF, so
  its 38 um body does not set the height of the rows that carry
  a and fold
* the device that limits the replica current (M21) is on a second row
  inside the follower's VIN well
* the 10 um leak device of x sits in the logic NMOS row
* the follower's 20 kohm damping resistor (R1) stands on a row of its own
  at the bottom of the follower, with its x end at the top, next to the
  sink row
* the logic PMOS row is above the follower, so a, gate and x span
  one row less
* the node-a diodes (M12, M13) are two rows of their own on top of the FVF,
  each in its own well
* the boot clamp of x (M28, one 10 um finger) is a row of its own between
  the follower and the logic PMOS rows, in a well on x
* the hold pull-up M29 sits in the VIN PMOS row
* the x hold resistor R3 is five 38.3 um rppd segments in series beside the
  damping resistor, so it fits that row. As one 191.5 um resistor on a row
  of its own at the top it took about 200 um of height, and under the
  follower it stretched the trunks of a, x and the pass gate (a 126 fF and
  x 124 fF of wiring)

The 3 pF VOUT-to-fold MIM (C5, 44 um square) is placed just right of the trunk field, at
the height of the fold track of the common-gate row, with its Metal5 bottom
plate strapped left to the fold trunk.

Matching
--------

======================  ===============================================
Devices                 Arrangement
======================  ===============================================
EA M1/M2 (input pair)   ABBA on one diffusion, common tail in between
EA M3/M4 (tail)         two fingers on one diffusion
EA M5/M6 (fold)         ABBA on one diffusion, vin shared
EA M7/M8 (cascodes)     A, BB, A as three devices in one row
EA M9/M10 (cascodes)    side by side, one finger each
EA M11/M12 (mirror)     ABBA on one diffusion, gnd shared
Trim DAC units          8 by 4 array, point-symmetric, dummy ring
======================  ===============================================

M9 and M10 have one finger each in the schematic, so they cannot be split
into a common-centroid pair without changing their finger count.

The DAC array has 31 units and one spare dummy in 8 rows of 4, with a dummy
unit at both ends of every row. Each unit is one diffusion with five 4 um
gates: bit to u to v in series and three v to gnd in parallel. Bits 1 to 4
are point-symmetric about the array centre, and bit 0 faces the spare
dummy. Dummy units have every terminal on gnd.

======  =====================
Row     Units (left to right)
======  =====================
7       4 3 4 2
6       3 4 1 4
5       4 2 4 3
4       4 3 0 4
3       4 d 3 4
2       3 4 2 4
1       4 1 4 3
0       2 4 3 4
======  =====================

Bias cell
---------

jorldo_bias feeds the core with vbn, vbnc, vbp, vbpc, env and envb. It is
not part of the core and is drawn as a cell of its own by the same script,
in the procedure bias_block, when JORLDO_CELL is jorldo_bias. It uses the
rows, channels and trunks of the core blocks, with every trunk on the right
and every port labelled on its trunk in the top cell. The hv NMOS rows sit
in a substrate guard ring tied to gnd, the hv PMOS rows in an n-well tied to
vin, and the logic PMOS of the EN complement (M2) in an n-well of its own
tied to vlogic.

Each mirror has its devices side by side in one row. The units that are
repeated in the schematic for matching (M11 and M30, M12 and M31) are
placed next to each other in the middle of their rows.

======  =================================  ===================================
Row     Devices (left to right)            Function
======  =================================  ===================================
6       M2                                 EN complement, logic PMOS
5       M5 M6 M8 M10 M14 M28 M29           latch, drivers, pass gate, clamps
4       M20 M21 M17 M16 M19 M22            vbp and vbpc mirrors
3       M3 M4 M7 M9 M13 M25 M26 M27 M1     shifter, drivers, pass gate, clamps
2       M23 M11 M30 M24                    vbnc mirror
1       M15 M12 M31 M18                    vbn mirror
======  =================================  ===================================

The bias sheet has no wire loads, so build/jorldo_bias.spice serves as its
LVS schematic as it is.

MIM capacitors
--------------

The kit allows at most 5625 um2 of MIM in one device (MIM.g). The
amplifier's C1 (100 um square) and the FVF's C1 (82 um square) are
therefore four equal devices in the schematic (m=4, 50 um and 41 um
square), with the same total area. These two banks lie over the trim DAC and
the amplifier on Metal5 and TopMetal1, which the device wiring does not use.
The FVF's C5 is described under the trunk field.

The follower's 2 pF damping capacitor (C4, 36.5 um square) lies over the
damping resistor's row, and the x hold capacitor (C6, 25.8 um square) lies
just above it, with its plate straps to the xhold and gnd trunks on the
right. C4's Metal5 plate is strapped to gnd and its
TopMetal1 plate to a damp trunk, both on the right. damp is not speed
critical, so it is not given a slot in the trunk field. The script keeps
C4 above the fold cap (C5), because the plate straps of C4 would otherwise
cross the Metal5 plate of C5.

Results
-------

jorldo_core and jorldo_bias are checked with the core configuration, from
the worktree root::

    signoff run signoff/jorldo_core.toml --only drc,lvs,pex -j 2

The block cells have no configuration of their own. Each was checked with
``signoff run --only drc,lvs`` on a scratch configuration of kind analog
with the corners of signoff/jorldo_core.limits.toml, listing the cell and
its LVS netlist.

================  ==========  =====  ==========
Cell              DRC errors  LVS    Area (um2)
================  ==========  =====  ==========
jorldo_ea         0           match  12331
jorldo_trim_dac   0           match  15844
jorldo_fvf        0           match  19894
jorldo_ssf        0           match  10561
jorldo_core       0           match  80188
jorldo_bias       0           match  3116
================  ==========  =====  ==========

The block areas include their own trunks, and jorldo_fvf also its two MIM
banks, and jorldo_ssf its damping capacitor. They are from before the
hardened power stage, and the blocks alone were not checked again. With the
node-a diodes, the x hold and the boot clamp, the core is about 169 um by
476 um (80,188 um2, 70,394 um2 before), mostly from the boot clamp's row and
the two diode rows. The boot clamp was 30 um wide until the inner margin at
VIN 1.62 V was mended, and the core was then 495 um high (83,458 um2).
Before that, the core grew by about 45 um in height with the damping
resistor and capacitor, and the follower devices were resized to the
present power stage (pull-up 96 um in 8 fingers, sink 16 um in 4 fingers,
limiter 68 um in 17 fingers). Most of its width right of the amplifier, FVF and follower is
taken by the shared tracks that run out to the trunks on the right. The
bias cell is about 45 um by 70 um, and about half of its width is taken by
its trunks.

Wiring capacitance
------------------

``signoff extract signoff/jorldo_core.toml jorldo_core`` writes the flat
extracted netlist to build/extracted/jorldo_core.spice. The table gives
each net's total wiring capacitance in that netlist, coupling included. The
first drawing is the earlier power stage as first drawn. The old floorplan
is the present devices drawn with every trunk on the right. mirror and ncas
are the amplifier's nets, xea_mirror and xea_ncas in the netlist.

=======  ===================  ===================  ===================
Net      First drawing (fF)   Old floorplan (fF)   Trunk field (fF)
=======  ===================  ===================  ===================
a        208                  225                  75
fold     183                  165                  73
gate     171                  200                  116
x        145                  146                  78
xg       32                   32                   10
shunt    111                  111                  46
limit    112                  113                  47
replica  none                 24                   23
vout     87                   98                   33
foldp    114                  114                  68
foldn    161                  161                  75
mirror   148                  148                  67
ncas     135                  135                  58
set      202                  205                  169
=======  ===================  ===================  ===================

Most of what is left on gate and x is their mutual coupling of 50 fF. The
shorter tracks barely changed it (60 fF before), so it is thought to lie in
the follower device, whose ten 10 um fingers alternate x and gate.

The trunk field columns were taken before the follower was damped and
resized. With the present power stage, x has 89 fF of wiring (the damping
resistor's track included), gate 121 fF, a 85 fF, fold 77 fF, shunt 48 fF
and limit 53 fF.

With the wake-up clamps x had 111 fF of wiring and gate 122 fF, with 51 fF
of mutual coupling. With the follower's vias at the column tops, the two
tracks a pitch apart, vout between their trunks and the 10 um boot clamp,
x has 76 fF and gate 95 fF, and their coupling is 24 fF. The boot clamp's
source junction in the x well, which is not wiring, fell from 10.2 to
3.4 um2 of area as well.

The load-step undershoot is measured with the core_step bench, on the
extracted core unless ``--schematic`` is given::

    signoff sim signoff/jorldo_core.toml core_step --corner tt --out scratch/cs1

==========  ==============  ==================  ==================
Corner      Schematic (mV)  Old floorplan (mV)  Trunk field (mV)
==========  ==============  ==================  ==================
tt          79              113                 87
slow_cold   79                                  82
fast_hot    90              134                 103
==========  ==============  ==================  ==================

These figures are for the earlier power stage. With the damped follower
the fast_hot undershoot was 90 mV on the schematic and 105 mV on the
extracted core. With the 3 pF C5 and the new fold bias it is 84.4 mV on the
extracted core (core_step and loadstep, fast_hot).

Since the bias cell is drawn, core_step simulates the extracted bias cell
too, with its 253 fF of wiring. The figures below were taken with the
drawn core and bias cell, one corner at a time, for example::

    signoff sim signoff/jorldo_core.toml core_step --corner tt -j 1 --samples 0 --out scratch/cs_tt

==========  ===============
Corner      Undershoot (mV)
==========  ===============
tt          76.7
slow_cold   83.2
fast_hot    84.5
==========  ===============

Before C5 grew, the drawn core missed the 100 mV limit at fast_hot. Most of
the gap lies on node a, whose wiring alone costs about 8 mV (design notes,
extracted undershoot at fast_hot). With the wiring of
a, fold, vout, gate, x, shunt, limit and xg taken out of the extracted
netlist (0.5 pF C5), the fast_hot undershoot fell from 104.7 to 96.5 mV, and
with all wiring taken out to 93.7 mV.

With the hardened power stage drawn, the whole core sign-off passes
(``signoff run signoff/jorldo_core.toml -j 3`` on the commit that carries
this layout). DRC is clean, LVS matches, the planted fault is caught by LVS,
and core_step gives the undershoot below.

==========  ===============  ===============
Corner      Before (mV)      Now (mV)
==========  ===============  ===============
tt          76.7             76.7
slow_cold   83.2             83.2
fast_hot    84.5             85.7
==========  ===============  ===============

With the 10 um boot clamp and the follower's vias at the column tops, the
core sign-off passes again (commit 309ed96), and core_step gives 76.7, 83.3
and 85.7 mV.

A drawing of the x-level divider (design notes, Hardening the power stage)
put its long resistors on a row at the top, whose fast ends stretched the
gate and x trunks, and the wiring of the shunt's gate and the divider's
filter node took about 9 degrees of inner margin. That drawing was taken out
with the divider.

Planted fault
-------------

tests/faults/layout_ea_out_open.patch leaves the amplifier output off the
core's net map, so the amplifier drives a net of its own and is open from
the FVF control gate and the set port. LVS of jorldo_core then fails on a
port set that lacks three source and drain terminals. It is listed as the
fault ea_out_open in signoff/jorldo_core.toml. Its context was taken again
when the hardened power stage was drawn.

Not done
--------

The node-a trunk still spans about 175 um between the FVF and the follower
rows. The jorldo_fvf figure in the table above is from before the 3 pF C5
and the wider sink, and only jorldo_core was checked again. Antenna rules are
not checked. The DAC's nets and the bias lines still run out to the trunks
on the right.
