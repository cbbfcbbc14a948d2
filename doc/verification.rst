Verification guide
==================

This guide describes the measurements that the project writes itself: the
state-space model and its fit, the trim model, the calibration bench, and the
figures that the whole-circuit benches take beyond VOUT. signoff runs them as
benches of signoff/jorldo.toml, and you can repeat any of them with
``signoff sim signoff/jorldo.toml BENCH --corner CORNER``. The failures met
while they were built are in the design notes.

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
gone (design notes, Whole-run time), which leaves three.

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

On a copy of efc9627, where the latch sits behind an hv preamplifier and the
patch grounds the latch's tail gate, the -15 mV run gives the same final
code, expected code, error and t_ready_us as the table above.

Reference current with a compliance
-----------------------------------

Every testbench used to feed IREF from an ideal 10 uA source between VIN and
iref. The node iref has no DC path until the enable latch of jorldo_bias
sets env or envb, so the source then drove 10 uA into the 1 Tohm shunt, and
this was one way for optran's first steps to turn to NaN (Time step too small
at IREF in the design notes). A real reference has a compliance, so every deck now takes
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
