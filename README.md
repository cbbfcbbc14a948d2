# jorldo

jorldo is a 1.2 V, 5 mA low-dropout regulator hard macro on IHP SG13G2 for a
duty-cycled power-management chip. It runs from 1.62 to 1.98 V over -40 to
105 C and drives 300 pF of on-chip MIM capacitance. The regulator is a
direct-feedback flipped voltage follower: a folded-cascode error amplifier
drives the FVF control gate, and a super source follower drives a 4 mm hv
PMOS pass device. A small replica of the pass device loads node a in step
with the load current, so the fast path has a high gain at light load and a
lower one at 5 mA. At every wake-up a calibration FSM trims the amplifier's
offset with a StrongARM comparator behind input-swap switches, in two 5-bit
SAR searches whose mean cancels the comparator's own offset. A VIN monitor
(jorldo_vinok) holds the power stage, the one-shot and the FSM off until VIN
has passed about 1.55 V, so a host may raise VIN with EN already high. Its
output `on` (EN and VIN good) is a port of jorldo_analog that drives the
FSM's enable. The core (error
amplifier, trim DAC, FVF and follower) is drawn in Magic, and every
whole-circuit bench simulates its extraction. The bias cell is drawn as well.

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

## Results

Every figure below is a simulation of the whole circuit, or of the core with
its bias cell, at the three corners of the specification (tt: 1.8 V, 27 C;
slow_cold: ss, 1.62 V, -40 C; fast_hot: ff, 1.98 V, 105 C). jorldo_core is
simulated as its capacitance-only extraction from the drawn layout. The bias
cell is drawn too, and core_step simulates its extraction, but the
whole-circuit benches still use its schematic, as they do for the monitor,
start-up, swap and comparator cells, so signoff labels each row "on the
schematic". The figures come from the whole `signoff run` that `.ci/run` made
on a clean clone of commit b453384 (spec/values.csv of jorldo and of
jorldo_core). It passed in 22 minutes on 8 cores, with SIGNOFF PASS for
jorldo_core and SIGNOFF OPEN for jorldo. The earlier run on d5138cb took 27
minutes and gave the same figures. The headroom and
dropout benches run the core's leaf schematics, because they read device
parameters or need the core without its enable sequencing. Their figures are
DC or slow ramps, which the extraction does not change.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| EN to VOUT within 1 %, calibration done | 25 us max | 16.4 us | 17.1 us | 15.9 us | startup |
| VOUT error after calibration, 1 mA | 6 mV max (tt) | 1.2 mV |  |  | startup |
| Same, five mismatch samples at tt | 6 mV max | 0.4 to 1.4 mV |  |  | startup |
| Undershoot, 0.1 to 5 mA in 20 ns | 100 mV max | 76.6 mV | 83.1 mV | 84.4 mV | loadstep, core_step |
| Release peak of VOUT | 1.32 V max | 1.278 V | 1.276 V | 1.286 V | loadstep |
| Settling into 2 mV after the step | 1 us (stretch) | 0.39 us | 0.78 us | 0.37 us | loadstep |
| Inner loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 75/68/62/56 | 78/72/65/60 | 70/62/57/54 | loop |
| Outer loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 80/84/85/85 | 78/83/85/84 | 82/84/86/86 | loop |
| Follower loop margin, 0 / 0.1 / 5 mA | 45 deg min (project) | 49/44/10 | 51/45/18 | 49/45/9 | loop |
| Extra unity crossings, every loop and load | 0 | 0 | 0 | 0 | loop |
| PSRR at 5 mA, DC / 100 kHz / 1 MHz | 55 / 30 / 20 dB (1 MHz stretch) | 108/50/31 | 105/45/26 | 103/52/32 | psrr |
| Quiescent current, no load, calibration off | 300 uA max | 279.5 uA |  |  | iq |
| Trim span from mid-scale, smaller side | 32 mV min | 38.8 mV | 35.8 mV | 46.2 mV | trim_span |
| Comparator offset sigma, 30 samples | 4 mV max | 3.53 mV |  |  | comparator |
| Amplifier alone in unity feedback | 45 deg min | 88.6 deg | 88.8 deg | 88.5 deg | ea |
| One-shot pulse after 0.1 us of EN low | 2 us min | 2.83 us | 3.45 us | 2.40 us | oneshot |
| Largest lv pair: shutdown / headroom / wake-up | 1.32 V max | 1.20/1.20/1.59 | 1.09/1.10/1.57 | 1.32/1.32/1.83 | shutdown, headroom, startup |
| Headroom margin (VDS - VDSsat) | 0 min | 16.5 mV | 4.0 mV | 15.3 mV | headroom |
| VIN ramp in 10 us with EN high: error, lv pair | 6 mV, 1.32 V | 1.2 mV, 1.50 V | 1.1 mV, 1.53 V | 1.5 mV, 1.38 V | startup |
| VIN monitor trips, rising / falling, every vlogic | project rows | 1.552 / 1.502 V | 1.547 / 1.503 V | 1.549 / 1.500 V | vinok |
| Minimum VIN for a 6 mV drop at 1 mA | 1.45 V max (project) | 1.224 V | 1.383 V | 1.214 V | dropout |
| Model PSRR at 100 kHz against the transistors, 5 mA | 3 dB max | 0.05 dB | 0.18 dB | 0.07 dB | model |
| Model roots with a positive real part, no load to 5 mA | 0 | 0 | 0 | 0 | model |

The crossed DAC steering fault of jorldo.toml and the layout fault of
jorldo_core.toml (amplifier output left open) are caught, and so is the
amplifier's C1 drawn at 0.5 pF (model_roots reads 4 at each corner in
single-bench runs on a patched copy). The dead
comparator tail is no longer caught: the five fixed-seed mismatch samples of
the changed circuit leave the amplifier's untrimmed error at 0.4 to 1.4 mV,
so calibration is not needed to stay within 6 mV, and the case stands on the
pending list as a listed miss. The drawn core passes DRC and LVS and is
70,394 um2, and the drawn bias cell 3,116 um2. core_step on both extractions
gives 76.7, 83.2 and 84.5 mV of undershoot at tt, slow_cold and fast_hot.
The design notes give the crossing runs, the mode changes and every failed
attempt, and the design review gives the findings and their
status. The two model rows come from single runs of the model bench
(`signoff sim signoff/jorldo.toml model --corner CORNER -j 1`) on commit
86a90a7, not from the whole run, and the model compares the transistors
at 5 mA only. Rows that the trim search, the logic bench around the model
or the flow must make are not built yet. signoff/pending lists every open
row with its reason.

### Calibration logic through OpenROAD

The calibration FSM (rtl/jorldo_cal.sv) goes through the stock
OpenROAD flow on sg13g2_stdcell. flow/run_flow.py runs the flow in
`$SIGNOFF_DIR` under signoff, or in build/flow, reads the SystemVerilog
with the slang frontend built into Yosys, and repairs the slow and fast
library corners (1.08 V at 125 C, 1.32 V at -40 C) in one session with a 5 %
early and late derate. flow/report_slack.tcl then times the routed block on
the flow's own extraction at each corner. The script prints the router's
violation count and the worst of setup and hold slack at each corner, and
fails when a report or a figure is missing.

The constraints (flow/jorldo_cal.sdc) give every port a budget against the
10 MHz clock:

| Port | Budget | Reason |
|---|---|---|
| dout | input 70 ns max, 0.5 ns min | the comparator decides after the strobe that the FSM raised on the same edge |
| en, boot | 10 ns max from the pin, no hold or removal check | asynchronous, into the reset and boot synchronisers |
| strobe | output 10 ns max | its way to the comparator is part of the dout budget |
| trim, swap, cmp_en, done | output 20 ns max | levels that settle for several clocks before the next strobe |

Every output drives 20 fF (one kit buffer and its route), every input but
the clock is driven by sg13g2_buf_1, and the clock by sg13g2_buf_4.

| Figure | Limit | Result |
|---|---|---|
| Routing violations | 0 | 0 |
| Worst slack at slow (setup 9.62 ns, hold 0.385 ns) | 0 min | 0.385 ns |
| Worst slack at fast (setup 9.84 ns, hold 0.133 ns) | 0 min | 0.133 ns |

These come from `signoff sim signoff/jorldo.toml flow -j 1 --out
build/sim-flow` on commit a0185f1, which took 3 min 18 s on two cores of a
shared machine (2 min 35 s on commit 1054138, with the same figures). The
block has 227 cells after synthesis on a 150 um square die. The worst setup
path is on the 10 ns bound of the asynchronous inputs, and the clocked paths
have more slack.

### Noise

bench/noise.sp runs the whole regulator at 5 mA, as the PSRR bench does, and
takes its output noise at VOUT from ngspice's .noise analysis. The 10 kohm
resistor in front of VREF is noiseless there, so the figures hold the
macro's own noise and not that of the host's reference. The same deck holds
a second comparator behind its own swap switches with the strobe low, where
the reset devices hold the latch's input nodes at the rail and the input
pair carries its tail current. Because ngspice has no periodic noise
analysis, the comparator's figure is an estimate: its input-referred
density is weighted by the sinc squared of the decision window (strobe rise
until xp has fallen 0.4 V, timed in a transient of the same deck) and
integrated from 10 kHz. Below 10 kHz the noise moves less than once in a
calibration, so the swap mean removes it as it removes offset. The reset
devices conduct in this bias and add noise that they don't add during a
decision, so the estimate is high. The deck stops with an error on any
density bin that is negative or not a number. The kit's rppd resistor makes
its thermal noise in .noise (13.06 nV/sqrt(Hz) for 10.30 kohm at 27 C, as
4kTR gives), which tests/test_kit_noise.py checks, and
tests/test_noise_window.py holds the window integral to a known white
density.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Output noise, 10 Hz to 1 MHz | 65.9 uV rms | 61.1 uV rms | 73.5 uV rms |
| Output noise density at 100 kHz | 50.2 nV/sqrt(Hz) | 44.2 nV/sqrt(Hz) | 57.8 nV/sqrt(Hz) |
| Comparator input noise density at 10 MHz | 27.0 nV/sqrt(Hz) | 20.3 nV/sqrt(Hz) | 37.7 nV/sqrt(Hz) |
| Comparator decision window | 1.86 ns | 2.08 ns | 2.07 ns |
| Comparator input noise of one decision (estimate) | 0.40 mV rms | 0.28 mV rms | 0.54 mV rms |

These come from `signoff sim signoff/jorldo.toml noise -j 1 --out
build/sim-noise-corners` on commit 3c30d2f, which took 18 min 20 s on one
core for the three corners. Because that is more than CI's time can hold,
the bench now runs from its own record configuration, records/noise.toml,
with `make records-noise`, outside CI. Its figures are goals with no bound,
since the specification sets no noise limit.

### Datasheet plots

`make plots` runs doc/plots.py, which runs each bench below at tt through
`signoff sim --samples 0` into build/plots, reruns ngspice on the deck that
signoff wrote there with a wrdata line added, and draws a PNG of about 800
by 500 pixels in doc/. Each title names the bench and corner with the
bench's own figures, and the foot of each picture names the command and
commit of its run. `python3 doc/plots.py --reuse` draws again from the runs
in build/plots. The PSRR plot also runs the model bench at the same corner and draws the
state-space model's curve beside the transistors'.

The pictures in doc/ come from `make plots` on commit 5e1d973, which ran
the five benches and their reruns in 37 min on one core. That run stopped
at the wake-up, whose signoff run misses two known rows (the lv pair
stress on the pending list). The script was mended to plot such a run and
to take every file beside the deck, which d_cosim needs, and the pictures
were then drawn again with `--reuse` from the same runs. Each rerun must
print the figure that signoff printed for its run (undershoot, inner margin,
PSRR at 100 kHz, time to ready and trim span), or the script fails.

| Picture | Content | Bench |
|---|---|---|
| doc/plot_loadstep.png | VOUT through the 0.1 to 5 mA step and its release | loadstep, tt |
| doc/plot_loop.png | inner and outer loop gain at 5 mA, magnitude and phase | loop, tt, iload 5 mA |
| doc/plot_psrr.png | PSRR at 5 mA against frequency, transistors | psrr, tt |
| doc/plot_startup.png | wake-up at 1 mA with the trim code of both searches | startup, tt |
| doc/plot_trim.png | settled VOUT at each of the 32 trim codes | trim_span, tt |
| doc/jorldo_core_layout.png | the drawn core | `make layout-picture` |

## Layout

```
xschem/        leaf schematics (the bias, error amplifier and trim DAC sheets
               are typed out by xschem/type_leaves.py)
spice/         hand-written levels: jorldo_core and jorldo_analog
layout/        Magic script that draws jorldo_core and jorldo_bias (doc/layout.rst)
scripts/       calibration reset runner, layout picture and EXTBlock step
rtl/           calibration FSM (SystemVerilog)
model/         state-space model (Verilog-A), its fit from block benches and the model bench
tb/            RTL self-check and reset testbenches
bench/         ngspice testbenches, one per figure group
signoff/       sign-off configurations (jorldo and the drawn jorldo_core), locked limits
               and the pending list
records/       configuration of the crossing runs kept in the design notes
flow/          OpenROAD flow of the calibration FSM: configuration, constraints and run script
tests/         pytest tests of the project's own measurements and the planted faults
doc/           design notes, design review, datasheet plots and doc/plots.py, which generates them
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

The build also needs ngspice, OpenVAF, xschem, Icarus Verilog, Magic, KLayout's Python module and the IHP SG13G2 kit
under `$PDK_ROOT`. The flow bench needs OpenROAD, Yosys with its built-in
slang frontend, and OpenROAD-flow-scripts in `$FLOW_HOME`, which it uses
where they lie. The plots need matplotlib (`python3 -m pip install
matplotlib`), which `make plots` does not install.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf, builds the core netlist, draws the core, compiles the FSM for d_cosim and the state-space model |
| `make model` | compiles model/jorldo.va into build/jorldo.osdi with OpenVAF |
| `make layout` | draws jorldo_core and jorldo_bias with Magic and writes the core's netlist for LVS |
| `make layout-picture` | renders doc/jorldo_core_layout.png from the drawn core |
| `make records-noise` | runs the noise bench at the three corners from records/noise.toml (outside CI) |
| `make flow` | runs the calibration FSM through the stock OpenROAD flow in build/flow and prints violations and slack |
| `make plots` | runs the benches behind the datasheet plots at tt and writes doc/plot_*.png |
| `make sim` | runs the wake-up bench at tt and prints VOUT error, code and time to ready |
| `make rtl-test` | runs the FSM's RTL self-check and its Icarus reset test (`make rtl-check` runs the self-check alone) |
| `make test` | the test command: pytest, then `signoff run` on signoff/jorldo_core.toml and on signoff/jorldo.toml with `-j 8`, failing unless both end in PASS or OPEN |
| `make records` | runs each block's shortest bench at the crossings of the ranges (outside CI) |
| `make records-modes` | runs the wake-up with EN low in mid-calibration at tt, and with settle counts of 6, 10 and 14 at slow_cold (outside CI) |

`.ci/run` installs what the tests need and calls `make test`.
