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

The crossed DAC steering fault of jorldo.toml and the layout fault of
jorldo_core.toml (amplifier output left open) are caught. The dead
comparator tail is no longer caught: the five fixed-seed mismatch samples of
the changed circuit leave the amplifier's untrimmed error at 0.4 to 1.4 mV,
so calibration is not needed to stay within 6 mV, and the case stands on the
pending list as a listed miss. The drawn core passes DRC and LVS and is
70,394 um2, and the drawn bias cell 3,116 um2. core_step on both extractions
gives 76.7, 83.2 and 84.5 mV of undershoot at tt, slow_cold and fast_hot.
The design notes give the crossing runs, the mode changes and every failed
attempt, and the design review gives the findings and their
status. The rows of the state-space model and of the flow are not built yet.
signoff/pending lists every open row with its reason.

The trim and calibration figures below come from single-bench runs, not from
the whole run above. trim_model measures each mismatch sample's amplifier
offset, DAC steps and comparator trips on transistors (extracted core), and
runs the FSM's RTL against the VOUT(code) that they give. cal_bench runs the
FSM's RTL through d_cosim around Verilog-A models of the regulator and the
comparator. Its regulator model is a stand-in with the state-space model's
ports and parameters.

| Figure | Limit | Result | Run |
|---|---|---|---|
| VOUT error after trim, 20 mismatch samples at tt (model) | 6 mV max | 0.03 to 1.84 mV | `signoff sim signoff/jorldo.toml trim_model --corner tt -j 2 --samples 20`, 79122ee |
| VOUT error at the reset code, same samples | printed | 0.40 to 7.16 mV | same |
| VOUT error after trim, trim record at tt (model) | 6 mV max | 0.02 to 2.61 mV, 125 samples; 3 of 128 failed | `make trim-record`, 16ebccf, stopped after 128 of 200 samples |
| Failed cases of the calibration bench around the model | 0 | 0 of 137 | `signoff sim signoff/jorldo.toml cal_bench -j 1`, a8f29ec (stand-in model); 0 of 137 with the state-space model of 86a90a7 on a copy |

The planted logic fault (the mean of the two searches truncated instead of
rounded) fails 118 of the 137 calibration cases on a patched copy. The three
samples that failed in the trim record (two unsettled levels, one stopped
operating point) pass with the bench as it is now, which holds each code
0.2 us longer and steps the operating point by 2 ns. The design notes give
the details.

## Layout

```
xschem/        leaf schematics (the bias, error amplifier and trim DAC sheets
               are typed out by xschem/type_leaves.py)
spice/         hand-written levels: jorldo_core and jorldo_analog
layout/        Magic script that draws jorldo_core and jorldo_bias (doc/layout.rst)
scripts/       calibration reset runner, trim model and calibration benches, trim
               record summary, layout picture and EXTBlock step
rtl/           calibration FSM (SystemVerilog)
tb/            RTL self-check, reset and trim-search testbenches
model/         Verilog-A models of the regulator (a stand-in until the state-space
               model lands) and of the comparator, for the calibration bench
bench/         ngspice testbenches, one per figure group
signoff/       sign-off configurations (jorldo and the drawn jorldo_core), locked limits
               and the pending list
records/       configurations of the crossing runs and the trim record kept in the
               design notes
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

The build also needs ngspice, xschem, Icarus Verilog, OpenVAF, Magic, KLayout's Python module and the IHP SG13G2 kit
under `$PDK_ROOT`.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every leaf, builds the core netlist, draws the core, and compiles the FSM for d_cosim and the Verilog-A models |
| `make layout` | draws jorldo_core and jorldo_bias with Magic and writes the core's netlist for LVS |
| `make layout-picture` | renders doc/jorldo_core_layout.png from the drawn core |
| `make sim` | runs the wake-up bench at tt and prints VOUT error, code and time to ready |
| `make rtl-test` | runs the FSM's RTL self-check and its Icarus reset test (`make rtl-check` runs the self-check alone) |
| `make model` | compiles model/jorldo.va and model/jorldo_comparator.va with OpenVAF into build/ |
| `make trim-record` | runs trim_model on 200 mismatch samples at tt and VOUT at every code on five, and writes build/trim-record/summary.rst (outside CI, `TRIM_JOBS=2` by default) |
| `make test` | the test command: pytest, then `signoff run` on signoff/jorldo_core.toml and on signoff/jorldo.toml with `-j 8`, failing unless both end in PASS or OPEN |
| `make records` | runs each block's shortest bench at the crossings of the ranges (outside CI) |
| `make records-modes` | runs the wake-up with EN low in mid-calibration at tt, and with settle counts of 6, 10 and 14 at slow_cold (outside CI) |

`.ci/run` installs what the tests need and calls `make test`.
