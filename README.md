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
whole-circuit bench simulates its extraction.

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
simulated as its capacitance-only extraction from the drawn layout, and the
bias, start-up, swap and comparator cells as schematics, so signoff labels
each row "on the schematic". The figures come from the whole `signoff run`
that `.ci/run` made on a clean clone of commit 2058b50 (spec/table.md and
values.csv of both configurations, 26 minutes on 8 cores, SIGNOFF OPEN for
both); the later commits change only documents. The
headroom bench runs the core's leaf schematics, because it reads device
parameters; its figures are DC, which the extraction does not change.

| Figure | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| EN to VOUT within 1 %, calibration done | 25 us max | 16.0 us | 16.7 us | 15.6 us | startup |
| VOUT error after calibration, 1 mA (final code) | 6 mV max (tt) | 3.8 mV (14) | 3.4 mV (14) | 1.6 mV (15) | startup |
| Same, five mismatch samples at tt | 6 mV max | 1.2 to 3.6 mV | | | startup |
| Undershoot, 0.1 to 5 mA in 20 ns | 100 mV max | 88.3 mV | 85.0 mV | 104.8 mV (missed) | loadstep, core_step |
| Release peak of VOUT | 1.32 V max | 1.279 V | 1.276 V | 1.289 V | loadstep |
| Settling into 2 mV after the step | 1 us (stretch) | 0.40 us | 0.42 us | 0.38 us | loadstep |
| Inner loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 76/68/54/51 | 77/68/55/55 | 74/68/52/49 | loop |
| Outer loop margin, 0 / 0.1 / 1 / 5 mA | 45 deg min | 81/85/87/87 | 81/85/87/87 | 82/85/87/87 | loop |
| Follower loop margin, 0 / 0.1 / 5 mA | 45 deg min | 48/43/17 | 50/44/28 | 49/44/17 (missed) | loop |
| Extra unity crossings, every loop and load | 0 | 0 | 0 | 0 | loop |
| PSRR at 5 mA, DC / 100 kHz / 1 MHz | 55 / 30 / 20 dB (1 MHz stretch) | 112/49/30 | 90/38/20 | 105/50/30 | psrr |
| Quiescent current, no load, calibration off | 300 uA max | 274 uA | | | iq |
| Trim span from mid-scale, smaller side | 32 mV min | 38.8 mV | 35.8 mV | 46.2 mV | trim_span |
| Comparator offset sigma, 30 samples | 4 mV max | 3.2 mV | | | comparator |
| Amplifier alone in unity feedback | 45 deg min | 88.6 deg | 88.8 deg | 88.5 deg | ea |
| One-shot pulse after 0.1 us of EN low | 2 us min | 2.83 us | 3.45 us | 2.40 us | oneshot |
| Shutdown: VOUT, VREF current | 0.1 V, 0.1 uA max | 5 uV, 35 pA | 0.05 uV, 9 pA | 3.2 mV, 0.44 nA | shutdown |
| Largest lv pair: shutdown / headroom / wake-up | 1.32 V max | 1.20/1.20/1.78 | 1.08/1.08/1.60 | 1.32/1.33/1.95 (missed) | shutdown, headroom, startup |
| Headroom margin (VDS - VDSsat) | 0 min | 16.5 mV | -50.3 mV | -7.4 mV (missed) | headroom |
| VIN ramp in 10 us with EN high: error, lv pair | 6 mV, 1.32 V | 1.2 mV, 1.35 V | 8.2 mV, 1.52 V | 1.4 mV, 1.39 V (missed) | startup |

Both planted faults of jorldo.toml (crossed DAC steering in both views, and a
dead comparator tail that only the mismatch wake-up catches) and the layout
fault of jorldo_core.toml (amplifier output left open) are caught. The drawn
core passes DRC and LVS and is 72,826 um2. The design notes give the crossing
runs, the mode changes and every failed attempt, and the design review gives
the open findings. Rows that the model, the logic bench around it or the flow
must make are not built yet. signoff/pending lists every open row with its
reason.

## Layout

```
xschem/        leaf schematics (the bias, error amplifier and trim DAC sheets
               are typed out by xschem/type_leaves.py)
spice/         hand-written levels: jorldo_core and jorldo_analog
layout/        Magic script that draws jorldo_core (doc/layout.rst)
scripts/       calibration reset runner, layout picture and EXTBlock step
rtl/           calibration FSM (SystemVerilog)
tb/            RTL self-check and reset testbenches
bench/         ngspice testbenches, one per figure group
signoff/       sign-off configurations (jorldo and the drawn jorldo_core), locked limits
               and the pending list
records/       configuration of the crossing runs kept in the design notes
tests/         pytest tests of the project's own measurements and the planted faults
doc/           design notes and design review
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

The build also needs ngspice, xschem, Icarus Verilog, Magic, KLayout's Python module and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf, builds the core netlist, draws the core and compiles the FSM for d_cosim |
| `make layout` | draws jorldo_core with Magic and writes its netlist for LVS |
| `make layout-picture` | renders doc/jorldo_core_layout.png from the drawn core |
| `make sim` | runs the wake-up bench at tt and prints VOUT error, code and time to ready |
| `make rtl-test` | runs the FSM's RTL self-check and its Icarus reset test (`make rtl-check` runs the self-check alone) |
| `make test` | the test command: pytest, then `signoff run` on signoff/jorldo_core.toml and on signoff/jorldo.toml with `-j 8`, failing unless both end in PASS or OPEN |
| `make records` | runs each block's shortest bench at the crossings of the ranges (outside CI) |
| `make records-modes` | runs the wake-up with EN low in mid-calibration at tt, and with settle counts of 6, 10 and 14 at slow_cold (outside CI) |

`.ci/run` installs what the tests need and calls `make test`.
