# jorldo

jorldo is a 1.2 V, 5 mA low-dropout regulator hard macro on IHP SG13G2 for a
duty-cycled power-management chip. It runs from 1.62 to 1.98 V over -40 to
105 C and drives 300 pF of on-chip MIM capacitance. The regulator is a
direct-feedback flipped voltage follower: a folded-cascode error amplifier
drives the FVF control gate, and a super source follower drives a 4 mm hv
PMOS pass device. A small replica of the pass device loads node a in step
with the load current, so the fast path has a high gain at light load and a
lower one at 5 mA. At every wake-up a calibration FSM trims the amplifier's
offset with a StrongARM comparator, behind input-swap switches and an hv
NMOS preamplifier, in two 5-bit SAR searches whose mean cancels the comparator's own offset. A VIN monitor
(jorldo_vinok) holds the power stage, the one-shot and the FSM off until VIN
has passed about 1.55 V, apart from a brief pulse while VIN is still under
1 V when it ramps with EN already high, so a host may raise VIN with EN
already high. Its output `on` (EN and VIN good) is a port of jorldo_analog
that drives the FSM's enable. Clamps in the power stage hold node a and x through the first
100 ns of every wake-up, so the lv follower and shunt stay inside their
1.32 V rating there. The core (error
amplifier, trim DAC, FVF and follower) and the bias cell are drawn in Magic,
and every whole-circuit bench simulates both extractions. The VIN monitor,
the start-up one-shot, the swap switches and the comparator are simulated as
schematics.

```
 VREF ─┬─────────────────────────────┐
       │            ┌────────────────┴──┐ set ┌────────┐  a  ┌─────┐ gate   pgate ┌──────┐
       │ trim[4:0] ►│ error amplifier,  ├────►│ folded ├────►│ SSF ├───o     o───►│ pass ├──┬── VOUT
       │            │ trim DAC          │     │ FVF M1 │     └─────┘             └──────┘  │
       │            └─────────▲─────────┘     └───▲────┘                                  = 300 pF
       │   boot ─► C2 at set  │ fb                │ VOUT                                  │
       │                      └──o     o──────────┴───────────────────────────────────────┤
       │  ┌──────┐  ┌───────────┐ dout ┌─────────────────┐                                │
       └─►│ swap ├─►│ StrongARM ├─────►│ calibration FSM ├─► trim, swap, strobe, cmp_en   │
 VOUT ───►│      │  └───────────┘      └─────────────────┘                                │
          └──────┘   IREF ─► bias mirror ─► every block      EN ─► RC one-shot ─► boot
```

The open contacts are the loop-break ports (fb, gate to pgate, and the
follower's x to xg, not drawn). Every level above jorldo_analog joins them,
except the loop bench.
The startup bench joins fb to VOUT through a source, which is 0 V unless a
row sets sense_offset.

## Results

Every figure below comes from the whole `signoff run` that `.ci/run` made on
a clean clone of commit 790d0e3 with an empty HOME (spec/values.csv of
jorldo and of jorldo_core), except the comparator rows named below.
jorldo_core signed off as PASS. jorldo ended SIGNOFF OPEN: it met 69 of its
74 items, every miss is on the pending list, and all four planted faults
were caught. The datasheet,
doc/datasheet.rst, gives the pins, the sequencing, the noise, the model and a
comparison with published FVF regulators.

The corners are those of the specification (tt: 1.8 V, 27 C; slow_cold: ss,
1.62 V, -40 C; fast_hot: ff, 1.98 V, 105 C). The Source column says what was
simulated. "Extracted" is the capacitance-only extraction of the drawn core
and the drawn bias cell, with the monitor, start-up, swap and comparator
cells as schematics, which signoff labels "on the schematic" because those
cells are schematics. Every deck takes the 10 uA reference from VIN through
an hv PMOS mirror in the testbench, and jorldo_analog carries an estimated
wire load for the pass array's gate line. "Leaf schematics" is the core from
its leaf schematics, for the headroom and dropout benches, which read device
parameters or need the core without its enable sequencing (DC or slow
ramps). "Model" figures come from the state-space model, or from the FSM's
RTL around it.

| Figure | Limit | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| EN to VOUT within 1 %, calibration done | 25 us max | 16.4 us | 17.1 us | 15.9 us | extracted | startup |
| VOUT error 30 us after EN, 1 mA | 6 mV max | 1.23 mV | 1.07 mV | 1.54 mV | extracted | startup |
| Same, five mismatch samples at tt | 6 mV max | 0.37 to 1.61 mV |  |  | extracted | startup |
| Same, fb 15 mV above VOUT | 6 mV max (project) | 1.07 mV | 2.12 mV | 1.54 mV | extracted | startup |
| Final / expected code, fb 15 mV above VOUT | 1 step max (project) | 21 / 21.41 | 21 / 21.90 | 20 / 20.48 | extracted | startup |
| Error, final / expected code, fb 15 mV below VOUT | 6 mV, 1 step max (project) | 1.48 mV, 9 / 9.51 |  |  | extracted | startup |
| VOUT error after trim, 20 mismatch samples at tt | 6 mV max | 0.17 to 2.13 mV |  |  | model on extracted mismatch benches | trim_model |
| VOUT error at the reset code, same samples | printed | 0.29 to 7.20 mV |  |  | model on extracted mismatch benches | trim_model |
| Undershoot, 0.1 to 5 mA in 20 ns | 100 mV max | 76.6 mV | 83.2 mV | 85.8 mV | extracted | loadstep |
| Same, jorldo_core's own sign-off | 100 mV max | 76.7 mV | 83.3 mV | 85.7 mV | extracted | core_step |
| Undershoot, 0 to 5 mA in 20 ns | 100 mV max (project) | 84.6 mV | 92.3 mV | 95.3 mV | extracted | loadstep |
| Release peak of VOUT | 1.32 V max | 1.278 V | 1.276 V | 1.287 V | extracted | loadstep |
| Settling into 2 mV after the step | 1 us (stretch) | 0.39 us | 0.78 us | 0.37 us | extracted | loadstep |
| lv follower pair, step / release, 0.1 mA base | 1.32 V max (project) | 0.78 / 0.85 V | 0.52 / 0.52 V | 1.26 / 1.37 V | extracted | loadstep |
| lv follower pair, step / release, no base load | 1.32 V max (project) | 0.82 / 1.35 V | 0.53 / 1.53 V | 1.31 / 1.79 V | extracted | loadstep |
| lv shunt pair, largest of step and release, either base | 1.32 V max (project) | 0.56 V | 0.68 V | 0.76 V | extracted | loadstep |
| M1 pair, largest of step and release, either base | 1.32 V max (project) | 1.10 V | 1.14 V | 1.06 V | extracted | loadstep |
| Inner loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 73/66/60/54 | 77/70/63/59 | 68/61/55/51 | extracted | loop |
| Outer loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 80/84/85/85 | 78/83/85/84 | 82/84/86/86 | extracted | loop |
| Follower loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min (project) | 50/45/31/13 | 52/47/33/21 | 50/46/32/12 | extracted | loop |
| Extra unity crossings, every loop and load | 0 | 0 | 0 | 0 | extracted | loop |
| PSRR at 5 mA, DC / 100 kHz / 1 MHz | 55 / 30 / 20 dB (1 MHz stretch) | 112/50/29 | 103/44/25 | 104/51/30 | extracted | psrr |
| Model PSRR at 100 kHz against the transistors, 5 mA | 3 dB max | 0.21 dB | 0.01 dB | 0.24 dB | model and extracted | model |
| Model roots with a positive real part, no load to 5 mA | 0 | 0 | 0 | 0 | model | model |
| Quiescent current, no load, calibration off | 300 uA max | 279.6 uA |  |  | extracted | iq |
| Trim span from mid-scale, smaller side | 32 mV min | 38.8 mV | 35.8 mV | 46.2 mV | extracted | trim_span |
| Comparator offset sigma, 30 samples | 4 mV max | 1.56 mV | 1.52 mV | 1.83 mV | schematic | comparator |
| Same, logic rail at 1.08 V | 4 mV max | 1.52 mV | 1.52 mV | 1.71 mV | schematic | comparator |
| Same, logic rail at 1.32 V | 4 mV max | 1.56 mV | 1.52 mV | 1.83 mV | schematic | comparator |
| Same, 100 samples, and fast_hot at 1.08 V | 4 mV max | | 1.47 mV | 1.65 / 1.61 mV | schematic | comparator |
| Comparator decision, strobe to dout, every rail | 60 ns max (project) | 7.5 ns | 9.6 ns | 6.5 ns | schematic | comparator |
| Comparator's largest lv pair, 1.32 V logic rail | 1.32 V max (project) | 1.3233 V | 1.3231 V | 1.3232 V | schematic | comparator |
| Amplifier alone in unity feedback | 45 deg min | 88.6 deg | 88.8 deg | 88.5 deg | extracted | ea |
| One-shot pulse after 0.1 us of EN low | 2 us min | 2.83 us | 3.45 us | 2.40 us | schematic | oneshot |
| Largest lv pair: shutdown / headroom / wake-up | 1.32 V max | 1.200/1.200/1.255 | 1.098/1.105/1.282 | 1.320/1.320/1.316 | extracted, leaf schematics | shutdown, headroom, startup |
| Headroom margin (VDS - VDSsat) | 0 min | 16.5 mV | 4.1 mV | 15.3 mV | leaf schematics | headroom |
| VIN ramp in 10 us with EN high: error, lv pair | 6 mV, 1.32 V | 1.2 mV, 1.256 V | 1.1 mV, 1.274 V | 1.5 mV, 1.316 V | extracted | startup |
| EN low 0.1 us during boot / in calibration, lv pair | 1.32 V max (project) | 1.245 / 1.245 V | 1.282 / 1.282 V | 1.588 / 1.860 V | extracted | startup |
| VIN monitor trips, rising / falling, every vlogic | project rows | 1.552 / 1.502 V | 1.547 / 1.503 V | 1.549 / 1.500 V | schematic | vinok |
| Minimum VIN for a 6 mV drop at 1 mA | 1.45 V max (project) | 1.224 V | 1.383 V | 1.214 V | leaf schematics | dropout |
| Failed cases of the calibration bench, 137 cases | 0 | 0 |  |  | RTL around the model | cal_bench |
| Unknown FSM outputs after reset | 0 | 0 |  |  | RTL in Icarus | cal_reset |
| Routing violations / worst slack, slow and fast library | 0 / 0 ns min | 0 / 0.385 / 0.133 ns |  |  | routed FSM | flow |

The comparator's rows come from `signoff sim` of its bench on the circuit
of 95bc830 at each corner and rail, with 30 mismatch samples, and the
100-sample row from `make records-comparator` on 95bc830. Its capacitors on
the latch pair's gates have since returned to vlogic in place of ground,
which gives the same figures on the bench's ideal rails (design notes,
Latch pair's gates over the logic rail). The slowest
decision is the largest over the samples of every rail at that corner, and
the FSM's constraints leave it 60 ns. The lv pair row holds every lv device
of the comparator over a run with strobes (slow_cold on 1.32 V is outside
the row's corners). Its latch nodes, with xp, xn and the reset clock, stay
1 to 3.3 mV over the rail, which the pending list carries.

The wake-up bench stops 30 us after EN, so en_to_vout reads over its limit
when the rail is not ready by then. In the rows with fb above or below VOUT
a bench source between VOUT and fb (sense_offset, positive when fb sits above
VOUT) gives calibration a known offset to remove, and the code rows compare
the final code with the code expected from VOUT at code 16 and at the second
trial code of the same run. The lv follower misses its 1.32 V rating on the
release at fast_hot, on the release to no load at slow_cold and fast_hot,
and in the second wake-up after EN falls for 0.1 us at fast_hot. These rows
and the follower margin at 1 and 5 mA are on the pending list with the
attempts that failed (design notes, Hardening the power stage). The mismatch
rows draw new samples from the same seeds since the reference mirror and the
bias cell's extraction joined the decks, so their figures are not those of
the same dice as before.

### CI time

The run on b8ab26a, alone on the machine, took 54 min 41 s: 2931 s for
jorldo's spec check and 336 s for its faults, which start when the spec
check ends, with jorldo_core's run beside them. The run on 790d0e3 took
59 min 11 s with a four-job `signoff sim` of the loop bench beside its first
quarter hour, and the landing run of e762acc, which stopped on the loop
bench, 44 min 43 s. All are over the 30 minutes that the specification aims at,
and the pending list says so (ci-time). The run is bound by simulation
time, since `-j 8` keeps every core busy through the spec check; the design
notes (Whole-run time) give the benches that take it and the cuts tried.

The planted faults are the crossed DAC steering (caught by
regulation_typical), the amplifier's C1 drawn at 0.5 pF (caught by
model_roots, 4 at every corner), the mean of the two searches
truncated in the FSM (caught by cal_bench), the dead comparator tail (caught
by sense_offset_error_negative, which reads 16.26 mV with the fault, also
behind the preamplifier on efc9627), and in
jorldo_core.toml the amplifier output left open in the layout (caught by
LVS). The drawn core passes DRC and LVS and is 80,188 um2, and the drawn
bias cell 3,116 um2.

signoff/pending lists every open row with its reason. The design notes give
every failed attempt and the crossing runs. The verification guide describes
the model and its fit, the trim model and its record, the calibration bench
and the figures that the benches take beyond VOUT. The design review gives
the findings and their status.

## Layout

```
xschem/        leaf schematics (the bias, error amplifier and trim DAC sheets
               are typed out by xschem/type_leaves.py)
spice/         hand-written levels: jorldo_core and jorldo_analog
layout/        Magic script that draws jorldo_core and jorldo_bias (doc/layout.rst)
rtl/           calibration FSM (SystemVerilog)
model/         state-space model of the regulator and the comparator model (Verilog-A),
               the fit from block benches and the model bench
flow/          OpenROAD flow of the calibration FSM: configuration, constraints and run script
scripts/       calibration reset runner, trim model and calibration benches, trim
               record summary, layout picture and EXTBlock step
tb/            RTL self-check, reset and trim-search testbenches
bench/         ngspice testbenches, one per figure group
signoff/       sign-off configurations (jorldo and the drawn jorldo_core), locked limits
               and the pending list
records/       configurations of the runs outside CI (crossings, trim record, noise,
               reference mirror)
tests/         pytest tests of the project's own measurements and the planted faults
doc/           datasheet, design notes, verification guide, design review, core layout guide, and the
               datasheet plots with doc/plots.py, which generates them
```

## Tools

The project needs the sign-off command `signoff`, which is installed on the
design machines. It runs every bench at the corners of the specification,
holds each figure to its limit, and plants the faults of tests/faults. Its
last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending. The kit rules LU.b and the
wide-metal spacings are judged by the kit's DRC deck that signoff runs on the
drawn core (its log lists LU.b, M1.e, M1.f and M2.e), so no own script
measures them.

The build also needs ngspice, OpenVAF, xschem, Icarus Verilog, Magic,
KLayout's Python module, Python 3 with numpy and the IHP SG13G2 kit under
`$PDK_ROOT`. The flow bench needs OpenROAD, Yosys with its built-in slang
frontend and OpenROAD-flow-scripts in `$FLOW_HOME`, which it uses where they
lie. The plots need matplotlib (`python3 -m pip install matplotlib`), which
`make plots` does not install.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf, builds the core netlist, draws the core, and compiles the FSM for d_cosim and the Verilog-A models |
| `make model` | compiles model/jorldo.va and model/jorldo_comparator.va with OpenVAF into build/ |
| `make layout` | draws jorldo_core and jorldo_bias with Magic and writes the core's netlist for LVS |
| `make layout-picture` | renders doc/jorldo_core_layout.png from the drawn core |
| `make flow` | runs the calibration FSM through the stock OpenROAD flow in build/flow and prints violations and slack |
| `make plots` | runs the benches behind the datasheet plots at tt and writes doc/plot_*.png |
| `make sim` | runs the wake-up bench at tt and prints VOUT error, code and time to ready |
| `make rtl-test` | runs the FSM's RTL self-check and its Icarus reset test (`make rtl-check` runs the self-check alone) |
| `make test` | the test command: pytest, then `signoff run` on signoff/jorldo_core.toml and on signoff/jorldo.toml with `-j 8`, failing unless both end in PASS or OPEN |
| `make records` | runs each block's shortest bench at the crossings of the ranges (outside CI) |
| `make records-comparator` | runs the comparator bench with 100 mismatch samples at slow_cold and fast_hot, fast_hot also with the logic rail at 1.08 V (outside CI) |
| `make records-loop` | runs the loop bench at 0.1, 1 and 5 mA at every crossing of tt, ss and ff with VIN 1.62 and 1.98 V and -40 and 105 C, logic rail at 1.08 V (outside CI) |
| `make records-modes` | runs the wake-up with EN low in mid-calibration at tt, and with settle counts of 6, 10 and 14 at slow_cold (outside CI) |
| `make records-noise` | runs the noise bench at the three corners from records/noise.toml (outside CI) |
| `make trim-record` | runs trim_model on 200 mismatch samples at tt and VOUT at every code on five, and writes build/trim-record/summary.rst (outside CI, `TRIM_JOBS=2` by default) |

`.ci/run` installs what the tests need and calls `make test`.
