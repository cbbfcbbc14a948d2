Design review
=============

The architecture was reviewed before any circuit was drawn, and a second
reading of the plan added four cases. Each row gives the failing case, its
severity, the fix, and the bench or test that covers it. "Not yet" names the
part that will cover it once built.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No hv follower can drive a 2 mm pass gate at slow_cold, 1.62 V and
       5 mA, because the gate sits at 0.64 V and an hv follower needs 0.7 to
       0.8 V of VSG.
     - critical
     - Folded FVF into node a with an lv PMOS follower in its own n-well and
       a 4 mm pass device. The first cut also needed a near-weak-inversion lv
       fold sink, so the fold node can sit at 0.15 V.
     - headroom bench at every corner (both load extremes and shutdown),
       then startup, loadstep and psrr at slow_cold
   * - R2
     - With an inner gain of 11 the 5 mA inner UGB reaches 180 to 470 MHz
       and the phase margin falls under 45 degrees.
     - critical
     - Inner gain of about 2 at node a (8 kohm load returned to its own
       level through 10 pF), a 0.5 pF feed-forward capacitor from vout to
       the fold node, and a follower half as wide.
     - loop bench at 0.1, 1 and 5 mA at every corner; loadstep
   * - R3
     - 15 steps of 2.1 mV miss the 32 mV span, and a truncated mean of the
       two SAR codes can cost 1.5 LSB.
     - high
     - Step of 2.2 to 3.5 mV and a round-half-up mean.
     - trim_span at every corner; RTL self-check with ideal codes at
       n + 0.49 and n + 0.99 and offsets of plus and minus 0.5 LSB;
       cal_bench around the model with those cases at every code from 0 to
       31, and offsets of 4 LSB; trim_model on 20 mismatch samples
   * - R4
     - VOUT overshoots to about VIN at wake-up, and lv devices on VOUT and
       set see up to 1.98 V.
     - high
     - Current-limited release of the pass gate while boot is high, class-A
       pull-up of 100 uA, set, C1 and C2 tied low while EN is low, and a
       40 pF C2 that holds the slew of set below the ramp of VOUT.
     - startup prints vout_peak_v and lv_pair_max_v at every corner
   * - R5
     - A short EN low does not re-arm the one-shot, and an FSM that waits
       for a boot edge hangs.
     - medium
     - EN low empties the RC node in under 20 ns, and the FSM waits for boot
       low as a level with a 100-cycle timeout after a synchronised reset.
     - oneshot bench prints rearm_pulse_us after 0.1 us low; RTL self-check
       with boot stuck high and stuck low; cal_bench around the model with
       boot stuck high, stuck low, a 9.6 us boot and EN low for 1 us in
       each search
   * - R6
     - Kickback on the high-impedance VREF input is trimmed into VOUT, and
       the swap cannot cancel it.
     - medium
     - 24 pF of MIM on the VREF side of the swap switches, and a comparator
       tail that stays on while enabled.
     - comparator bench prints offset_mv, offset_swapped_mv and kick_mv;
       startup prints the final code; trim_model takes the comparator's trip
       in each swap state on every sample, so a common part reaches the
       trimmed error
   * - R7
     - The outer UGB and PSRR budget lines contradicted each other.
     - medium
     - Outer UGB of about 1 MHz (C1 15 pF), a third or less of the 0.1 mA
       inner UGB.
     - psrr and loop at every corner
   * - R8
     - Eight clock cycles a bit leave 0.33 LSB of an 8 LSB step at a 45
       degree outer margin.
     - medium
     - Settle count of 10 cycles, a parameter, and an outer phase margin
       above 55 degrees at typical.
     - startup; a settle-count sweep at slow_cold is not yet recorded;
       cal_bench makes decisions 0.01 LSB from their threshold with the
       model's settling, where one wrong decision does not move the rounded
       code (verification guide, Calibration bench)
   * - R9
     - An hv switch in series with C2, gated at vlogic, cannot conduct with
       set near 0.7 V.
     - low
     - C2's bottom plate is switched to ground, and an lv switch shorts C2
       while boot is low.
     - startup at typical

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A dead comparator gives codes 31 and 0, whose mean is mid-scale, so
       a startup deck without mismatch passes both whole-circuit rows.
     - high
     - Not yet fixed. A startup run on a fixed mismatch sample whose
       amplifier offset is 5 LSB or more, with its own row on the final
       error, is listed as pending.
     - not yet
   * - S2
     - In shutdown, pass-device leakage charges an unloaded VOUT towards
       VIN and overstresses M1 and the swap switches.
     - high
     - An hv NMOS discharges VOUT while EN is low.
     - headroom bench, shutdown state, prints lv_pair_max_v
   * - S3
     - A current-source load at node a gives an inner gain above 100 and
       no phase margin at 5 mA.
     - high
     - Node a is loaded by 8 kohm returned to its own level through 10 pF,
       so the gain is resistive above about 2 MHz and the DC level follows
       the loop.
     - loop bench at 5 mA
   * - S4
     - Synchroniser flops that reset to 0 let the FSM see boot low two
       clocks after EN and calibrate during the start-up pulse.
     - medium
     - The boot synchroniser resets to 1.
     - RTL self-check with a 4 us boot that fails on any strobe before boot
       falls

Review of the first-cut changes
-------------------------------

The first cut changed the plan in several places: node a loaded by 8 kohm
returned through 10 pF (inner gain about 2), a 0.5 pF feed-forward capacitor
to the fold node, a 100 um follower, C1 of 15 pF (outer UGB about 0.85 MHz),
C2 of 40 pF and a VOUT discharge switch. A reviewer who had only the
specification and the changed plan worked the cases below by hand. None is
fixed in the first cut. Each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - C1
     - 0.1 to 5 mA in 20 ns. With a gain of about 1.6 at node a in the first
       80 ns, the droop is the pass device's VSG change over 1.6, 155 to
       250 mV. Node a can only fall 240 mV below its level, and only once M1
       is off.
     - critical
     - A gain of 5 or more between 10 and 100 ns without moving the 5 mA
       crossover, for example a normally-off hv PMOS from VIN into the shunt
       gate, coupled to VOUT through about 1 pF.
     - loadstep at every corner (undershoot row, missed)
   * - C2
     - No external load at fast_hot. The pass device carries only M1's
       30 uA, the inner crossover falls near 1.1 MHz, where the 2 MHz Ra-Cb
       zero leaves about 33 degrees, and the outer loop crosses near
       1.25 MHz with 5 to 10 degrees. A ring that outlasts the 1.1 us bit
       can turn the upper SAR decisions.
     - high
     - An internal minimum load of about 60 uA and 20 pF for Cb (zero at
       1 MHz), and a loop run at zero load at every corner.
     - not yet: loop and startup at zero external load
   * - C3
     - 5 to 0.1 mA in 20 ns. Node a can rise only I_P times Ra (160 mV)
       before it follows Cb at 2 V/us, so VOUT overshoots by 140 to 210 mV
       and the lv fold sink and swap switches see 1.34 to 1.41 V.
     - high
     - An NMOS from VOUT to ground gated by the fold node, off at its 0.15 V
       rest level, or a larger I_P and I_F, and a limit on the release peak.
     - loadstep prints overshoot_mv (120 mV at tt); no row holds it yet
   * - C4
     - The model's single FVF pole cannot fit node a's pole, zero and pole
       with the feed-forward zero, so the fit misplaces one inner crossover
       by 10 dB or more and the root check can flag a stable circuit.
     - medium
     - Two states for the FVF block (node a and track) and a feed-through
       term from VOUT, fitted from the model bench's sweeps of VIN, the
       outer break and the load current, and checked at both crossovers.
       The model's loop gain is within 1 dB of the block responses' at
       both crossovers at every corner (verification guide, State-space model).
     - model bench at every corner (rows model_agreement, model_roots);
       planted fault ea_c1_small (C1 drawn at 0.5 pF, which oscillates
       at 0.1 mA) must fail model_roots
   * - C5
     - fast_hot, 1.98 V, no load. The pass gate rises to about 1.68 V while
       x sits near 0.33 V, so the lv follower sees 1.33 to 1.38 V from source
       to drain.
     - medium
     - Lift x at hot by 50 to 80 mV with the limiter's drop, and the minimum
       load of C2. A zero-load headroom point at fast_hot.
     - not yet: the headroom bench runs 0.14 mA, not zero load

Review of the first cut
-----------------------

The first cut was run whole on a clean clone and again at conditions beyond
the three corners, and findings L1 to L10 came out of it. Each is answered
by a row, a run or a test below. Rows named here are in the sign-off
configuration; "pending" means the row stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 0.1 to 5 mA in 20 ns drooped 191/154/255 mV, because the fast gain
       to the pass gate was about 1.6.
     - critical
     - Load-adaptive node-a gain: a pass replica into node a, a 60 uA
       control device on an 80 uA fold sink and a 20 kohm node-a load. The
       normally-off droop path was built beside it and lost (design notes).
     - loadstep and core_step at every corner (rows undershoot)
   * - L2
     - No load at fast_hot oscillated (outer margin -6 deg).
     - critical
     - The control device's 60 uA is a minimum pass current, and the
       node-a gain is highest at light load.
     - loop at iload = 0 (rows pm_inner_no_load, pm_outer_no_load)
   * - L3
     - The release lifted VOUT to 1.38 V.
     - high
     - The faster inner loop of L1 holds the release peak.
     - loadstep (row release_peak)
   * - L4
     - VREF fed 9 to 12 uA into the swap switches' VOUT wells in shutdown.
     - high
     - The VREF-side switches open whenever cmp_en is low.
     - shutdown bench (rows shutdown_vout, shutdown_vref_current)
   * - L5
     - The follower's own loop was never shown, and the loop bench read
       only the first crossing.
     - high
     - A third break from x to the shunt gate xg (two core ports joined
       above jorldo_analog), and a count of unity crossings after the first
       for each loop.
     - loop (rows pm_ssf, crossings_inner, crossings_outer, crossings_ssf)
   * - L6
     - The wake-up drives the lv follower to 1.79 to 1.97 V.
     - high
     - Not fixed. The wake-up bench now prints every lv pair of the power
       stage, the swap switches and the start-up switch.
     - startup (row wakeup_lv_pair, pending)
   * - L7
     - The shutdown lv-pair row read the logic rail.
     - medium
     - The shutdown bench lists the power-stage lv devices, the swap
       switches with their wells, the start-up switch and the comparator
       inputs, and leaves out logic between vlogic and ground.
     - shutdown (row shutdown_lv_pair)
   * - L8
     - Middlebrook's two-quantity formula ignores reverse transmission.
     - medium
     - All four quantities of the two runs (Tian et al.).
     - tests/test_loop_gain.py: a loop with a 20 mS reverse path, which the
       two-quantity form misses by a factor of about 3, and a resonant loop
       with two extra crossings
   * - L9
     - Three benches ran in no configuration.
     - medium
     - The amplifier bench now runs the core in unity feedback and the
       one-shot bench runs under the sign-off configuration. The logic-only
       cosimulation deck is gone.
     - ea (rows ea_pm, ea_crossings), oneshot (row oneshot_rearm)
   * - L10
     - Calibration on mismatch was shown nowhere that gates.
     - medium
     - Five fixed-seed mismatch samples of the whole wake-up at tt, and a
       planted comparator fault (tail gate on ground) that the deck without
       mismatch passes.
     - startup (row startup_mismatch); the fault comparator_tail aims at
       sense_offset_error_negative since D3 below, because the mismatch
       samples alone leave too little offset to catch it

Review of the changed power stage
---------------------------------

The kept power stage, the swap gating and the comparator equaliser were
given, with the specification, to a reviewer who had no part in them. The
reviewer worked the cases below with hand calculation and DC runs on the
kit's models. The table below gives each case as it was found. The status
after the later changes follows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - V1
     - fast_hot, 1.98 V, no load: the pass gate sits at 1.654 V and x at
       the shunt's 0.28 to 0.32 V, so the lv follower sees 1.33 to 1.37 V
       from source to drain in steady state, more on a release and about
       VIN at wake-up.
     - critical
     - An hv follower, with both loops closed again around its larger gate
       capacitance, or a level that lifts x at hot without starving the
       follower at slow_cold.
     - headroom (lv_pair_max_v), loadstep release, startup (rows
       wakeup_lv_pair, vin_ramp_lv_pair); pending follower-lv-stress
   * - V2
     - EN falling: the shunt's cascode opens at once, the pull-up lifts the
       gate, and x follows it up before the env clamps act, which puts up to
       VIN on the lv shunt's gate.
     - high
     - Order the edges so the clamps act before the cascode opens (the
       cascode gate on a delayed copy of env).
     - records-modes (EN low in mid-calibration, pair_shunt); pending
       en-fall-stress
   * - V3
     - VIN ramping with EN high: boot and the searches run before VIN is up,
       both searches end at 31, and VOUT is trimmed 33 to 52 mV high.
     - high
     - Start env, boot and the FSM from EN and a VIN power-good signal.
     - startup with vin_ramp (rows vin_ramp_error, vin_ramp_lv_pair)
   * - V4
     - The first drawing raised the undershoot by a factor of 1.17, which
       puts fast_hot over 100 mV once extracted.
     - high
     - Short local wiring of node a, fold, gate, x and the shunt; the
       extracted undershoot at fast_hot checked first.
     - loadstep and core_step on the extracted core (rows undershoot)
   * - V5
     - The follower loop peaks near 120 MHz, which gives the two extra
       inner crossings at fast_hot, so the inner margins quoted at one
       crossing are not valid yet.
     - high
     - Compensate the follower loop to 45 degrees first, then read every
       crossing.
     - loop (rows pm_ssf, crossings_inner)
   * - V6
     - slow_cold, 1.62 V, 5 mA: node a sits at 0.26 V, and when M1 cuts off
       the fold node sags to 0.05 to 0.08 V, so the fold sink leaves
       saturation just when the step needs it.
     - medium
     - Hold the fold at VDSsat of the sink plus 50 mV at 80 uA (common-gate
       bias, wider sink and common-gate device).
     - headroom (row headroom_margin)
   * - V7
     - The replica carries about 20 uA at 5 mA, not 40 uA, because its
       50 uA cap runs in triode, so the ratio is about 1/250.
     - low
     - The design note now gives the simulated ratio.
     - design notes, load-adaptive node-a gain

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - Id
     - Status
     - Run
   * - V1
     - Steady state met: a 32u shunt lifts x, and the largest lv pair of
       the headroom bench at fast_hot is the boot-limiter switch at the
       1.32 V rail. The wake-up stress is open (pending row
       wakeup_lv_pair).
     - headroom, startup
   * - V2
     - EN low for 0.1 us in mid-calibration now gives 1.18 V on the lv
       shunt (runl lags run). An EN fall during boot is open (pending key
       en-fall-stress).
     - startup with an EN gap (records-modes)
   * - V3
     - Fixed by the VIN monitor: the regulator starts at about 1.55 V, and
       the VIN-ramp error row is met. The ramp's lv stress is that of the
       wake-up (pending row vin_ramp_lv_pair).
     - startup with vin_ramp, vinok
   * - V4
     - Met: a 3 pF feed-forward capacitor into the fold node gives 76.6,
       83.1 and 84.4 mV on the extracted core.
     - loadstep, core_step
   * - V5
     - Open: no change tried so far gives the follower loop 45 degrees at
       5 mA without losing the step or the inner margin (pending row
       pm_ssf).
     - loop
   * - V6
     - Met: a fold level that rises with temperature and a wider sink and
       common-gate device give 16.5, 4.0 and 15.3 mV of margin.
     - headroom
   * - V7
     - Answered in the design notes.
     - none

Review of the enable sequencing
-------------------------------

The changed plan for the enable sequencing (a VIN monitor, the signal
``on`` and the edge order at the shunt cascode) was given, with the
specification, to a reviewer who had no part in it. The sizes in the failing
cases are the reviewer's assumptions. The fixes below are built in
jorldo_vinok and jorldo_analog.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A divider switched at its foot floats its taps to VIN while EN is
       low, onto the gates of an lv pair.
     - critical
     - The divider is switched at its top by an hv PMOS from VIN, and its
       tap is pulled to ground while EN is low. The comparator is an hv
       pair on VIN, so no lv gate sees the divider.
     - shutdown (row shutdown_lv_pair), vinok (off_current_na)
   * - S2
     - A threshold referred to vlogic spans 1.28 to 1.56 V over the vlogic
       range, and at slow_cold the regulator cannot hold 1 mA much below
       1.45 V, so calibration could run in dropout on a slow ramp.
     - high
     - 0.8 x VIN from an rppd divider against VREF, on an hv NMOS pair
       whose VREF side is a gate behind 200 kohm. The trips do not move
       with vlogic. The regulator holds 1 mA down to 1.37 V at slow_cold.
     - vinok (rows vinok_rise_trip, vinok_fall_trip, their mismatch rows,
       vinok_vref_load); dropout (row dropout_vin)
   * - S3
     - A vlogic copy of run made by one hv pull-down and an inverter has
       no defined high level and no defined skew against run.
     - high
     - runl is a full-swing level-down (hv NMOS pull-downs from run and
       runb into a cross-coupled lv PMOS pair on vlogic) and two
       inverters, so it lags run on both edges. The lag is kept short on
       purpose, see the design notes.
     - vinok (rows enable_skew_rise, enable_skew_fall, enable_swing) at
       every corner and vlogic value; startup with an EN gap
       (records-modes, pair_shunt)
   * - S4
     - With VIN at 0 and vlogic up, the x clamp (hv PMOS from vlogic, its
       n-well on VIN) feeds 0.2 to 0.4 mA into VIN.
     - high
     - The x clamp is now an hv NMOS from vlogic with its gate on runb, so
       it conducts only while VIN is up. It fed 789 uA into an unpowered
       VIN at fast_hot before the change and 2 nA after (shutdown bench,
       extracted core, VIN at 0 V).
     - shutdown with VIN at 0 V (row shutdown_vin_absent)
   * - S5
     - A hysteresis centred on the trip could leave EN at 1.62 V without a
       start.
     - medium
     - The hysteresis lies below the rising trip. The rising trip is at
       most 1.59 V at every corner, vlogic value and mismatch sample.
     - vinok (rows vinok_rise_trip, vinok_rise_trip_mismatch,
       vinok_hysteresis)
   * - Defaults
     - With VIN missing the monitor output must read "not good", and with
       EN low everything must stay off.
     - medium
     - vinlow on vlogic has a single hv NMOS pull-down from the VIN domain
       and a weak lv pull-up, so it reads "not good" without VIN. on is
       the NAND of EN, vinok and a bias-ready delay of EN, so EN low
       forces it low.
     - startup with vin_ramp (vout_before_on_v), shutdown

Model, trim model, calibration bench and flow
---------------------------------------------

Each new part was read against the case that it must show. The rows below
give what each part leaves open, with the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - The model is fitted at 5 mA. Node a's gain and the follower keep
       their 5 mA values at every load, so the root check at 0.1 mA and no
       load follows only the pass device's gm and the output conductance.
     - medium
     - Recorded as a limit of the model. The transistors' margins at 0,
       0.1, 1 and 5 mA come from the loop bench, and the model's roots
       are a second reading, not the only one.
     - loop rows pm_inner, pm_outer, pm_inner_no_load, pm_outer_no_load at
       every corner; model_roots
   * - P2
     - A C1 drawn a hundred times too small (a dropped zero in the bank
       size) leaves the loop gain without a unity crossing in the model
       bench's sweep, and the bench stops instead of giving a figure.
     - low
     - A stopped bench is no catch, so the planted slip draws C1 with
       9 um squares (0.5 pF), which the transistors show oscillating at
       0.1 mA. A stop still fails the row, so such a layout cannot pass.
     - fault ea_c1_small (model_roots)
   * - P3
     - The trim record over 200 samples stopped at 128 samples, and 3 of
       them failed (two levels not settled to 0.05 mV, one operating
       point stopped at IREF).
     - medium
     - Codes are held 0.2 us longer and the operating point steps by
       2 ns. The three samples then passed by hand, and the whole record
       on 28a3a05 gave figures on all 200 samples, trimmed to 2.61 mV or
       less.
     - trim_error over 20 samples in CI; make trim-record (verification
       guide, Trim over mismatch)
   * - P4
     - With the ideal code at n + 0.49 and 0.5 LSB of offset, two
       decisions are 0.01 LSB from their thresholds, so the case checks the
       rounding more than the settling.
     - low
     - One wrong decision does not move the rounded code; the settling is
       held by the large-offset and largest-step cases.
     - cal_bench (137 cases); fault cal_mean_truncated
   * - P5
     - The flow's platform has one set of extraction rules, so the slow
       and fast corners are timed on the same parasitics.
     - low
     - The block has 227 cells at 10 MHz, with 0.13 ns of hold slack at
       the fast corner and 9.6 ns of setup slack at the slow one.
     - flow (rows flow_violations, flow_slack_slow, flow_slack_fast)
   * - P6
     - The comparator's noise in the datasheet is a .noise estimate with
       the reset devices on, which is not the bias of a decision.
     - low
     - Stated as an estimate, and high for that reason.
     - make records-noise (datasheet, Noise)

Review of the drawn core
------------------------

The landing with the drawn core was run whole on a clean clone, read as
netlists and benches by a reviewer who had no part in it, and run beyond the
three corners on the extracted core. The rows below give the findings D1 to
D6 with the row, run or test that now covers each. None of them changes a
circuit of the macro, because the power stage is redesigned next.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Every load release takes the lv follower over its rating. At
       fast_hot a release from 5 to 0.1 mA with 20 ns edges gives 1.36 V
       from gate to x, while VOUT stays under 1.32 V, so release_peak
       passes.
     - high
     - The loadstep bench prints the largest pair of the follower, the
       shunt and M1 over the step and over the release, with a 0.1 mA base
       and with no base load. Three redesigns of the power stage bounded the
       release on the sheets (a cascode under the follower, an x level that
       follows the gate, and earlier an lv cascode), and each lost a loop
       margin (design notes, Hardening the power stage). The kept stage
       bounds the wake-up, the VIN ramp and the rest state, and the
       follower reads 1.368 V at fast_hot on the release to 0.1 mA and
       1.349, 1.524 and 1.787 V at tt, slow_cold and fast_hot on the
       release to no load (whole run on e931d2d). Both rows stay pending
       with those figures.
     - loadstep (rows loadstep_follower_release and
       loadstep_follower_release_no_load, with the step and the shunt and
       M1 rows)
   * - D2
     - The wake-up bench stopped at 26 us with EN at 1 us, and t_ready
       could not exceed the stop time, so a rail that never settled read
       25 us and met en_to_vout.
     - high
     - The bench runs 30 us past EN, and t_ready is the last instant with
       done low or VOUT outside 1 %, so a rail not ready at the end reads
       30 us. A row holds the final error at every corner.
     - startup (rows en_to_vout and wakeup_error at every corner); the
       planted comparator fault's wake-ups read 29.99 us (design notes,
       Wake-up time that could not fail)
   * - D3
     - Without mismatch the amplifier has almost no offset, and the
       mismatch samples leave 0.4 to 1.4 mV, so a dead comparator or a
       wrong decision passed every row.
     - high
     - A bench source of +15 or -15 mV between VOUT and fb, with the final
       error held to 6 mV and the final code to within one step of a code
       expected from the DAC levels measured in the same run.
     - startup (rows sense_offset_error and sense_offset_code at every
       corner, their -15 mV rows at tt); fault comparator_tail, caught by
       sense_offset_error_negative
   * - D4
     - The follower's closed-loop pair is lightly damped (9.3 degrees of
       follower margin at fast_hot and 5 mA), and the extraction drops the
       pass gate line, so the margin was read without its wire load.
     - high
     - An estimated wire load of the 4 mm pass array's gate line is placed
       in jorldo_analog (100 fF over 3.5 ohm, from a 200 um Metal2 strap and
       the fingers' poly heads). A two-node model of the pair and five
       rounds of damping (design notes, Hardening the power stage) found no
       fix that keeps the load release, the inner margin and the headroom
       at slow_cold. The row stays pending at 8.1, 16.6 and 6.3 degrees
       at 5 mA (tt, slow_cold, fast_hot, whole run on e931d2d).
     - loop (row pm_ssf at 0, 0.1, 1 and 5 mA, pending); loadstep
   * - D5
     - IREF came from an ideal 10 uA source into iref, which has no path
       until the enable latch of jorldo_bias resolves, so the 1 Tohm shunt
       took the source's current and the first operating-point steps could
       turn to NaN. The load step at ff, 1.98 V and -40 C stopped there.
     - medium
     - Every deck and inline deck takes IREF from VIN through a 1:1 mirror
       of two sg13_hv_pmos devices (40u/4u), which leaves at least 0.72 V
       across its output against a compliance of 0.27 V (verification
       guide, Reference current with a compliance).
     - every whole-circuit and block bench through bench/iref_mirror.inc;
       loadstep and loop at the crossing fast_cold of records/crossings.toml
       (design notes, Crossings of the ranges)
   * - D6
     - The undershoot from no load is 84.6, 92.1 and 93.4 mV at tt,
       slow_cold and fast_hot, against a 100 mV limit, and no row held it.
     - medium
     - No fix is required by the limit. The damping of D4 must not spend
       the margin.
     - loadstep (row undershoot_no_load, 93.5 mV at fast_hot with the wire
       load)

Review of the hardened power stage
----------------------------------

The plan for the hardened power stage (an x level that follows the pass
gate, the wake-up clamps, an hv start-up switch and the swap switches'
input capacitors) was given with the specification alone to a reviewer who
had no part in it, before the core was redrawn. The reviewer checked the
plan's operating points on kit devices (pass gate 1.654 V at fast_hot and
0.724 V at slow_cold, against 1.643 and 0.723 V in the plan) and worked the
cases below. The x level was then drawn, lost 9 degrees of inner margin and
the release on the extracted core, and was taken out again, so the rows
below give the state of the kept stage (the clamps and the switch fixes).
The damping of the follower loop (D4) was not part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - A VOUT-side swap switch holds its gate at vlogic against VOUT. With
       VOUT discharged the pair sits at exactly 1.32 V at fast_hot, and the
       wake-up reads 1.3201 V when the pass gate's first fall couples VOUT
       0.11 mV under ground.
     - high
     - The VOUT-side switch of the second input now closes whenever cmp_en
       is low (its gate comes from a NOR of swap and the inverted cmp_en),
       so both VOUT-side gates sit at ground while VOUT is low. The largest
       swap pair at fast_hot is now the VREF side's 1.3143 V.
     - startup (wakeup_lv_pair, vin_ramp_lv_pair and both EN-fall rows at
       every corner), shutdown (shutdown_lv_pair)
   * - E2
     - Only the fast_hot releases were shown after the change, while the
       lift of x is smaller at tt (0.38 V against 0.58 V at fast_hot).
     - high
     - Every release runs at every corner in CI, to 0.1 mA and to no load.
       Without the x level the releases miss (1.368 V at fast_hot, and
       1.349, 1.524 and 1.787 V to no load), and both rows are pending (D1).
     - loadstep (rows loadstep_follower_release and
       loadstep_follower_release_no_load at every corner)
   * - E3
     - The release to no load at fast_hot keeps 10 mV under the rating
       with 20 ns edges, and a 1 ns edge leaves the follower off longer.
     - medium
     - Recorded outside CI with 1 ns edges (design notes, Load step with
       1 ns edges).
     - loadstep copy with 1 ns edges at tt, slow_cold and fast_hot
   * - E4
     - The hv start-up switch, its gate at vlogic, does not close at the
       level of set at slow_cold (6.6 Gohm with set at 0.565 V).
     - medium
     - The switch only needs to close before the amplifier lifts set, and
       after boot C2's floating plate loads set with its own 30 fF. The
       wake-up rows stay met at slow_cold.
     - startup at slow_cold (en_to_vout, wakeup_error, the sense-offset
       rows)
   * - E5
     - At fast devices, -40 C and 1.98 V the divider lifts x to 1.25 V at
       no load, and C7 holds the divider's drop through the first 100 ns
       of a step from no load.
     - medium
     - The divider was taken out, so x keeps the shunt's threshold at this
       crossing as before.
     - none needed
   * - E6
     - The inner margin at fast_hot and 5 mA read 43.8 degrees on the
       sheets after the change.
     - medium
     - Without the divider the extracted core gives 48.2 and 51.8 degrees
       at fast_hot and tt at 5 mA (whole run on e931d2d).
     - loop at every corner and load (rows pm_inner, pm_inner_no_load)
   * - E7
     - The follower loop keeps 18 degrees at 5 mA and 36 degrees at 1 mA.
     - medium
     - D4 below.
     - loop (row pm_ssf)
   * - E8
     - The undershoot from no load at slow_cold keeps 9 mV of margin, and
       1 ns edges were not run.
     - medium
     - The row runs at every corner in CI, and 1 ns edges are recorded
       outside CI.
     - loadstep (row undershoot_no_load)
   * - E9
     - Iq is 279.6 uA at tt, 20 uA under the limit.
     - medium
     - No fix needed. The kept clamps carry no current in regulation, and
       Iq is 279.6 uA at tt (whole run on e931d2d).
     - iq (row iq)
   * - E10
     - The headroom margin at slow_cold (3.7 mV) is about 3 sigma of the
       threshold mismatch of the fold cascode and the follower.
     - medium
     - Accepted. The headroom row is a corner figure, and the dropout and
       load-step rows at slow_cold show the regulator's margin.
     - headroom (row headroom_margin); dropout
   * - E11
     - With VIN ramping and EN high, VIN good trips at about 1.55 V, before
       VIN reaches 1.62 V.
     - medium
     - No fix needed. The ramp's rows read the error at the end and every
       lv pair during the ramp.
     - startup (rows vin_ramp_error and vin_ramp_lv_pair)
   * - E12
     - PSRR was not shown after the change, and below 1 MHz the divider
       lowers the gain from x to the shunt by up to 7 dB.
     - medium
     - The rows run at every corner in CI.
     - psrr (rows psrr_dc, psrr_100k)
   * - E13
     - EN falling during boot makes the x clamp fight M28 for as long as
       boot stays high.
     - medium
     - A row now holds every lv pair with EN low for 0.1 us, 1 us after on,
       and another with EN low at 10 us in the first search. Both miss at
       fast_hot on the follower (1.483 and 1.766 V, extracted), which the
       divider had held at 1.277 V on the sheets, and both are pending.
     - startup (rows en_fall_boot_lv_pair and
       en_fall_calibration_lv_pair at every corner)
   * - E14
     - The plan's rest figures did not agree with each other (x lifted by
       0.5 or 0.59 V at fast_hot).
     - low
     - The divider was taken out.
     - none needed

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With EN high and VIN ramping from 0 V, on and boot pulse while VIN is
       under 1 V, before the monitor's trip.
     - low
     - The macro recovers. The datasheet and README say so and name done as
       the ready sign.
     - none (documents only)
   * - F2
     - ff devices, VIN 1.62 V: inner margin 42.4 to 42.6 degrees at 5 mA.
     - low
     - Boot clamp narrowed to 10 um, x drawn apart from the gate. At least
       47.0 degrees at every crossing.
     - pm_inner_fast_hot_low, pm_inner_fast_cold_low, make records-loop
   * - F3
     - Comparator offset sigma 4.4 to 5.0 mV with the logic rail at 1.08 V.
     - medium
     - hv NMOS preamplifier ahead of the StrongARM, 1.47 to 1.68 mV at every
       corner and rail.
     - comparator_offset_sigma_corners, comparator_offset_sigma_low_rail
   * - F4
     - The comparator's latch pair gates reach 1.60 to 1.61 V on a 1.32 V
       rail as each strobe ends.
     - medium
     - A 0.34 pF MIM on each gate, and hv tail and preamplifier switches.
     - comparator_lv_pair
