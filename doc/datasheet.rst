jorldo datasheet
================

jorldo is a 1.2 V, 5 mA low-dropout regulator hard macro on IHP SG13G2 for a
duty-cycled power-management chip. It runs from 1.62 to 1.98 V over -40 to
105 C and needs no external capacitor: 300 pF of cap_cmim sits inside the
macro. The regulator is a direct-feedback flipped voltage follower. A
folded-cascode error amplifier drives the gate of the FVF control device
directly as the slow outer loop, and a super source follower drives a 4 mm
hv PMOS pass device inside the fast FVF loop. At every wake-up a calibration
FSM trims the amplifier's offset with a StrongARM comparator behind
input-swap switches and an hv NMOS preamplifier, so VOUT lands within 6 mV of VREF without a factory
trim.

Pins
----

The analog macro is jorldo_analog. The calibration FSM, jorldo_cal, is
synthesised logic on the 1.2 V rail and connects to it by the pins marked
FSM.

==========  =====  ====================  ==============================================
Pin         Dir    Level                 Function
==========  =====  ====================  ==============================================
vin         power  1.62 to 1.98 V        regulator supply
gnd         power  0 V                   one ground for both domains
vout        out    1.2 V, 0 to 5 mA      regulated output, 300 pF inside
fb          in     VOUT                  sense input, joined to vout at the load
gate        out    0 to VIN              follower output, joined to pgate
pgate       in     0 to VIN              pass device gate
x, xg       out,   0 to VIN              follower node and shunt gate, joined
            in
vref        in     1.2 V                 reference, loaded by gates only
iref        in     10 uA into the pin    bias reference current
vlogic      power  1.08 to 1.32 V        logic rail, comparator supply
en          in     vlogic                regulator on; low shuts the macro down
on          out    vlogic                EN and VIN good (can pulse below the
                                       trip during a VIN ramp with EN high);
                                       drives the FSM's en
boot        out    vlogic                start-up one-shot active (FSM)
trim[4:0]   in     vlogic                trim code from the FSM
swap        in     vlogic                comparator input swap (FSM)
strobe      in     vlogic                comparator strobe (FSM)
cmp_en      in     vlogic                comparator enable (FSM)
dout        out    vlogic                comparator decision (FSM)
==========  =====  ====================  ==============================================

gate with pgate, fb with vout, and x with xg are loop-break ports for the
stability benches. Every level above jorldo_analog joins them. The
calibration trims out an offset of 15 mV on the line from vout to fb, since
its comparator reads vout itself (tested with fb 15 mV above vout at every
corner and 15 mV below at tt). The reference
current must come from a source that holds 10 uA with the iref pin at up to
0.9 V, which the benches model with a PMOS mirror from VIN.

The FSM has the ports clk (10 MHz), en, boot, dout, trim[4:0], swap,
strobe, cmp_en and done. done is asserted when the final code is loaded.

Supplies and sequencing
-----------------------

VIN and vlogic may come up in either order. With VIN at 0 V, EN low and
vlogic up, at most 10 nA flows in the VIN pin at any corner. The macro
starts when EN is high and VIN has passed the rising trip of its monitor (about 1.55 V), so you may
raise EN before VIN. With EN already high, a VIN ramp of up to a few hundred
microseconds makes on and boot pulse for up to a few microseconds while VIN
is still under 1 V, so the FSM starts and is reset again. The wake-up from
the rising trip is normal, so take done, not on, as the sign that VOUT is
ready. Below the falling trip (about 1.50 V) the power stage,
the one-shot and the FSM are held off again. The monitor's output ``on``
must drive the FSM's en input.

With EN low every block is off, VOUT is discharged to 3.3 mV or less, and
VREF supplies at most 0.07 uA. EN low for 0.1 us is enough to restart the
one-shot (a pulse of 2.4 us or more follows) and the FSM. At fast_hot the
second wake-up after such a gap still takes the lv follower to 1.48 V (gap
during the one-shot pulse) or 1.77 V (gap during calibration) for a moment,
which is on the pending list.

Wake-up and calibration
-----------------------

On ``on`` the one-shot raises boot for 2 to 4 us, which switches extra
compensation onto the amplifier's output and lets the pass gate down
through a current limit, so VOUT ramps up at about 1 V/us. Once boot has
fallen the FSM waits for the outer loop to settle at mid-scale (code 16)
and runs two 5-bit SAR searches of VOUT against VREF, the second with the
comparator inputs swapped and its decision inverted. Each bit waits 10
clock cycles. The FSM loads the rounded mean of the two codes, which
cancels the comparator's own offset, asserts done and powers the
comparator down. A higher code raises VOUT by one step of 2.2 to 3.5 mV.

Electrical characteristics
--------------------------

Every figure below is a simulation at the three corners of the
specification (tt: 1.8 V, 27 C; slow_cold: ss, 1.62 V, -40 C; fast_hot: ff,
1.98 V, 105 C). Each comes from the whole sign-off run on a clean clone of
commit 790d0e3, except the comparator's rows, which come from runs of its
bench on 95bc830 named in the README (Results). The source says what was simulated:
"extracted" is the
capacitance-only extraction of the drawn core and bias cell with the other
cells as schematics, a reference current from VIN through a PMOS mirror of
the testbench, and an estimated wire load on the pass array's gate line,
"leaf schematics" the core from its schematics
(headroom and dropout, which are DC or slow ramps), "model" the state-space
model or the FSM's RTL around it. Project rows hold states that the
specification does not name but an IP user expects, such as no load and
shutdown.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 13 10

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - Bench
   * - EN to VOUT within 1 %, calibration done
     - 25 us max
     - 16.4 us
     - 17.1 us
     - 15.9 us
     - extracted
     - startup
   * - VOUT error 30 us after EN, 1 mA
     - 6 mV max
     - 1.23 mV
     - 1.07 mV
     - 1.54 mV
     - extracted
     - startup
   * - Same, five mismatch samples at tt
     - 6 mV max
     - 0.37 to 1.61 mV
     -
     -
     - extracted
     - startup
   * - Same, fb 15 mV above VOUT
     - 6 mV max (project)
     - 1.07 mV
     - 2.12 mV
     - 1.54 mV
     - extracted
     - startup
   * - Final / expected code, fb 15 mV above VOUT
     - 1 step max (project)
     - 21 / 21.41
     - 21 / 21.90
     - 20 / 20.48
     - extracted
     - startup
   * - Error, final / expected code, fb 15 mV below VOUT
     - 6 mV, 1 step max (project)
     - 1.48 mV, 9 / 9.51
     -
     -
     - extracted
     - startup
   * - VOUT error after trim, 20 mismatch samples at tt
     - 6 mV max
     - 0.17 to 2.13 mV
     -
     -
     - model on extracted mismatch benches
     - trim_model
   * - VOUT error at the reset code, same samples
     - printed
     - 0.29 to 7.20 mV
     -
     -
     - model on extracted mismatch benches
     - trim_model
   * - Undershoot, 0.1 to 5 mA in 20 ns
     - 100 mV max
     - 76.6 mV
     - 83.2 mV
     - 85.8 mV
     - extracted
     - loadstep
   * - Same, jorldo_core's own sign-off
     - 100 mV max
     - 76.7 mV
     - 83.3 mV
     - 85.7 mV
     - extracted
     - core_step
   * - Undershoot, 0 to 5 mA in 20 ns
     - 100 mV max (project)
     - 84.6 mV
     - 92.3 mV
     - 95.3 mV
     - extracted
     - loadstep
   * - Release peak of VOUT
     - 1.32 V max
     - 1.278 V
     - 1.276 V
     - 1.287 V
     - extracted
     - loadstep
   * - Settling into 2 mV after the step
     - 1 us (stretch)
     - 0.39 us
     - 0.78 us
     - 0.37 us
     - extracted
     - loadstep
   * - lv follower pair, step / release, 0.1 mA base
     - 1.32 V max (project)
     - 0.78 / 0.85 V
     - 0.52 / 0.52 V
     - 1.26 / 1.37 V
     - extracted
     - loadstep
   * - lv follower pair, step / release, no base load
     - 1.32 V max (project)
     - 0.82 / 1.35 V
     - 0.53 / 1.53 V
     - 1.31 / 1.79 V
     - extracted
     - loadstep
   * - lv shunt pair, largest of step and release, either base
     - 1.32 V max (project)
     - 0.56 V
     - 0.68 V
     - 0.76 V
     - extracted
     - loadstep
   * - M1 pair, largest of step and release, either base
     - 1.32 V max (project)
     - 1.10 V
     - 1.14 V
     - 1.06 V
     - extracted
     - loadstep
   * - Inner loop margin, 0 / 0.1 / 1 / 5 mA
     - 45 deg min
     - 73/66/60/54
     - 77/70/63/59
     - 68/61/55/51
     - extracted
     - loop
   * - Outer loop margin, 0 / 0.1 / 1 / 5 mA
     - 45 deg min
     - 80/84/85/85
     - 78/83/85/84
     - 82/84/86/86
     - extracted
     - loop
   * - Follower loop margin, 0 / 0.1 / 1 / 5 mA
     - 45 deg min (project)
     - 50/45/31/13
     - 52/47/33/21
     - 50/46/32/12
     - extracted
     - loop
   * - Extra unity crossings, every loop and load
     - 0
     - 0
     - 0
     - 0
     - extracted
     - loop
   * - PSRR at 5 mA, DC / 100 kHz / 1 MHz
     - 55 / 30 / 20 dB (1 MHz stretch)
     - 112/50/29
     - 103/44/25
     - 104/51/30
     - extracted
     - psrr
   * - Model PSRR at 100 kHz against the transistors, 5 mA
     - 3 dB max
     - 0.21 dB
     - 0.01 dB
     - 0.24 dB
     - model and extracted
     - model
   * - Model roots with a positive real part, no load to 5 mA
     - 0
     - 0
     - 0
     - 0
     - model
     - model
   * - Quiescent current, no load, calibration off
     - 300 uA max
     - 279.6 uA
     -
     -
     - extracted
     - iq
   * - Trim span from mid-scale, smaller side
     - 32 mV min
     - 38.8 mV
     - 35.8 mV
     - 46.2 mV
     - extracted
     - trim_span
   * - Comparator offset sigma, 30 samples, the corner's own logic rail
     - 4 mV max
     - 1.56 mV
     - 1.52 mV
     - 1.83 mV
     - schematic
     - comparator
   * - Same, logic rail at 1.08 / 1.32 V
     - 4 mV max
     - 1.52 / 1.56 mV
     - 1.52 / 1.52 mV
     - 1.71 / 1.83 mV
     - schematic
     - comparator
   * - Same, 100 samples (fast_hot: 1.32 / 1.08 V)
     - 4 mV max
     -
     - 1.47 mV
     - 1.65 / 1.61 mV
     - schematic
     - comparator
   * - Comparator decision, strobe to dout, slowest sample of every rail
     - 60 ns max (project)
     - 7.5 ns
     - 9.6 ns
     - 6.5 ns
     - schematic
     - comparator
   * - Comparator's largest lv pair, 1.32 V logic rail
     - 1.32 V max (project)
     - 1.3233 V
     - 1.3231 V
     - 1.3232 V
     - schematic
     - comparator
   * - Amplifier alone in unity feedback
     - 45 deg min
     - 88.6 deg
     - 88.8 deg
     - 88.5 deg
     - extracted
     - ea
   * - One-shot pulse after 0.1 us of EN low
     - 2 us min
     - 2.83 us
     - 3.45 us
     - 2.40 us
     - schematic
     - oneshot
   * - Largest lv pair: shutdown / headroom / wake-up
     - 1.32 V max
     - 1.200/1.200/1.255
     - 1.098/1.105/1.282
     - 1.320/1.320/1.316
     - extracted, leaf schematics
     - shutdown, headroom, startup
   * - Headroom margin (VDS - VDSsat)
     - 0 min
     - 16.5 mV
     - 4.1 mV
     - 15.3 mV
     - leaf schematics
     - headroom
   * - VIN ramp in 10 us with EN high: error, lv pair
     - 6 mV, 1.32 V
     - 1.2 mV, 1.256 V
     - 1.1 mV, 1.274 V
     - 1.5 mV, 1.316 V
     - extracted
     - startup
   * - EN low 0.1 us during boot / in calibration, lv pair
     - 1.32 V max (project)
     - 1.245 / 1.245 V
     - 1.282 / 1.282 V
     - 1.588 / 1.860 V
     - extracted
     - startup
   * - VIN monitor trips, rising / falling, every vlogic
     - project rows
     - 1.552 / 1.502 V
     - 1.547 / 1.503 V
     - 1.549 / 1.500 V
     - schematic
     - vinok
   * - Minimum VIN for a 6 mV drop at 1 mA
     - 1.45 V max (project)
     - 1.224 V
     - 1.383 V
     - 1.214 V
     - leaf schematics
     - dropout
   * - Failed cases of the calibration bench, 137 cases
     - 0
     - 0
     -
     -
     - RTL around the model
     - cal_bench
   * - Unknown FSM outputs after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
     - cal_reset
   * - Routing violations / worst slack, slow and fast library
     - 0 / 0 ns min
     - 0 / 0.385 / 0.133 ns
     -
     -
     - routed FSM
     - flow

The project rows that are not met stand on the project's pending list with
their attempts in the design notes. The follower loop's margin at 1 and 5 mA
is under the project's 45 degrees, because the closed regulator has a
lightly damped pole pair near 120 to 134 MHz. The lv follower passes its
1.32 V rating on a release from 5 mA at fast_hot (and at slow_cold on a
release to no load) and in the second wake-up after a 0.1 us EN gap at
fast_hot. Clamps of node a and x hold the follower and the shunt inside the
rating through every first wake-up and VIN ramp. On a 1.32 V logic rail the
comparator's latch nodes reach 1.3233 V at tt, and up to 1.3236 V over
mismatch samples, with xp, xn and the reset clock 1 to 2 mV over the rail. All of these are
device stress or damping, and none is a limit of the specification.

VOUT error after trim comes from the model over 20 mismatch samples: short
transistor benches of each sample measure the amplifier's offset, each DAC
bit's step and the comparator's trips in both swap states, and the FSM's RTL
runs in Icarus against the VOUT that they give. A longer record of the
same bench over 200 samples (``make trim-record`` on 28a3a05, before the
reference mirror joined the decks) gives 0.012 to 2.61 mV after trim against
up to 9.4 mV at the reset code. The whole wake-up on transistors gives 1.2 mV
at tt and 0.8 to 1.9 mV over five mismatch samples. With 15 mV between VOUT
and its sense input, the wake-up still ends within 2.1 mV at every corner and
within one step of the code that removes the offset.

Plots
-----

Each plot was made by doc/plots.py (``make plots``) from runs at tt, which
its foot names with their commit. The circuit of those commits is that of
4b4441f.

.. image:: plot_loadstep.png
   :width: 600

.. image:: plot_loop.png
   :width: 600

.. image:: plot_psrr.png
   :width: 600

.. image:: plot_startup.png
   :width: 600

.. image:: plot_trim.png
   :width: 600

Noise
-----

The output noise comes from ngspice's .noise analysis of the whole
regulator at 5 mA with the extracted core (bench/noise.sp, run by
``make records-noise`` from records/noise.toml). The 10 kohm source
resistance in front of VREF is noiseless there, so the figures hold the
macro's own noise. Add your reference's noise times the closed-loop gain
from VREF to VOUT, which is 1 up to about 1 MHz.

The comparator's input-referred noise is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
estimate takes the .noise density of the StrongARM behind its swap switches
with the strobe low, weights it by the sinc squared of the decision window
timed in a transient of the same deck, and integrates it from 10 kHz. The
reset devices conduct in that bias and add noise that they do not add
during a decision, so the estimate is high. Against the offset sigma of
about 3.5 mV that the comparator then had it is small, and the two searches
see it independently. These comparator figures were taken before the
comparator gained its hv preamplifier and the capacitors on its latch pair's
gates, and have not been taken again.

=============================================  ==========  ==========  ==========
Figure                                          tt          slow_cold   fast_hot
=============================================  ==========  ==========  ==========
Output noise, 10 Hz to 1 MHz (uV rms)           65.9        61.1        73.5
Output noise density at 100 kHz (nV/rtHz)       50.2        44.2        57.8
Comparator input noise at 10 MHz (nV/rtHz)      27.0        20.3        37.7
Comparator decision window (ns)                 1.86        2.08        2.07
Comparator noise of one decision, estimate      0.40        0.28        0.54
(mV rms)
=============================================  ==========  ==========  ==========

Source: extracted core, other cells as schematics. Run: ``signoff sim
signoff/jorldo.toml noise -j 1`` on commit 3c30d2f, whose noise bench and
circuit are those of this release (the bench has since moved to
records/noise.toml unchanged).

State-space model
-----------------

model/jorldo.va is a Verilog-A model of jorldo_analog's regulator pins
(module jorldo_model, ports vin, gnd, vout, fb, vref, vlogic, en and
trim4 to trim0) that you can use in place of the transistors in a
chip-level deck. Compile it with ``make model`` (OpenVAF) and load
build/jorldo.osdi with ``pre_osdi``. It is a state-space description with
seven states: two for the error amplifier, two for the FVF block (node a
and its replica load, with a feed-through term from VOUT), two for the
super source follower's second-order response, and the output node with
the pass device and 300 pF. Each block has its own supply coupling. The
pass current follows an EKV law, so the output pole moves with the load
that your deck draws from 0 to 5 mA. EN low discharges VOUT, and the trim
pins move VOUT by the DAC steps (parameters voff and step0 to step4).

model/fit.py fits the parameters at a corner from three AC sweeps of the
transistor regulator at 5 mA (VIN, a series source between VOUT and fb, and
an AC load current) and builds the closed-loop state matrix. The default
parameters are the tt fit. The verification guide gives the equations and every
parameter.

The model does not follow the follower's supply coupling between 0.1 and
10 MHz, so its PSRR at 1 MHz is up to 2.9 dB off the transistors'. It holds
node a's gain and the follower at their 5 mA values at every load, and it
has no dropout.

Calibration logic
-----------------

The calibration FSM (rtl/jorldo_cal.sv) is synthesisable SystemVerilog for
a 10 MHz clock. Its reset is released by ``on`` through a two-flop
synchroniser, and boot passes a two-flop synchroniser of its own. It waits
for boot low as a level, with a timeout of 100 cycles, so a stuck one-shot
cannot hang it. Each bit of both searches waits 10 cycles.

The FSM goes through the stock OpenROAD flow on sg13g2_stdcell with the
constraints in flow/jorldo_cal.sdc. Every port has a budget against the
10 MHz clock.

=========================  ===============================  =========================================================
Port                       Budget                           Reason
=========================  ===============================  =========================================================
dout                       input 70 ns max, 0.5 ns min      the comparator decides after the strobe that the FSM raised
en, boot                   10 ns max from the pin           asynchronous, into the synchronisers
strobe                     output 10 ns max                 its way to the comparator is part of the dout budget
trim, swap, cmp_en, done   output 20 ns max                 levels that settle for several clocks before the next strobe
=========================  ===============================  =========================================================

Each output drives 20 fF, and each input but the clock is driven by
sg13g2_buf_1. The routed block has 227 cells on a 150 um square die.

Layout
------

The core (error amplifier, trim DAC, FVF and super source follower) is
drawn in Magic by layout/jorldo_core.tcl and is 80,188 um2. The pass device
and the output capacitor are kit devices in jorldo_analog. The layout is
described in the core layout guide.

.. image:: jorldo_core_layout.png
   :width: 300

Comparison with published FVF regulators
----------------------------------------

The first reference, "A Direct Feedback FVF LDO for High Precision FMCW
Radar Sensors in 65-nm CMOS Technology" (Sensors, 2022), gives its figures
in Section 3, Table 3. The second, "Flipped Voltage Follower based LDOs for
Precise Clocking Circuits: A Comparative Study" (IJRASET, 2024), gives
simulated figures of a buffered FVF in Section V, and its load transient
peak in Section VI. jorldo's figures are
simulations at tt from the runs named in the table above, and the
references' are as published.

==========================  =================  ======================  ========================
Figure                       jorldo (tt)        First reference         Second reference
==========================  =================  ======================  ========================
Process                      SG13G2, 130 nm     65 nm CMOS              not given
VIN / VOUT                   1.8 / 1.2 V        1.2 / 1.0 V             up to 1.98 / 1.1 V
Maximum load                 5 mA               20 mA                   not given
Quiescent current            279.5 uA           290 uA                  not given
Output capacitance           300 pF on chip     350 pF                  not given
Load transient peak          76.6 mV, 20 ns     30.3 mV, 8 ns edges     under 2.5 mV
                             edges
PSRR                         108 dB at DC,      66 dB at 1 kHz,         45 dB at DC,
                             31 dB at 1 MHz     43.5 dB at 1 MHz        9.4 dB at 35.5 MHz
Offset trim                  at every wake-up   none                    none
==========================  =================  ======================  ========================

The first reference holds 4 times the load on the same output capacitance
with a third of the undershoot, on a faster process with 0.2 V of dropout
at 20 mA. jorldo's pass device is sized for gate headroom at 1.62 V and
-40 C, and its fast loop gain is limited by the stability of the follower
loop, which the design notes and the pending list describe.
