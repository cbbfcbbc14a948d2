# jorldo build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(LEAVES)))
CORE_LEAVES := jorldo_ea jorldo_trim_dac jorldo_fvf jorldo_ssf
SIGNOFF_JOBS ?= 8

.PHONY: all netlist layout layout-picture plots rtl rtl-check rtl-test model flow sim test records records-comparator records-loop records-modes records-noise trim-record clean
all: netlist build/jorldo_core.spice layout rtl model

netlist: $(NETLISTS)

# netlist one leaf as a subcircuit
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# core level with its leaves, one cell for sign-off
build/jorldo_core.spice: spice/jorldo_core.spice $(addprefix build/,$(addsuffix .spice,$(CORE_LEAVES)))
	cat $^ > $@

# drawn cells have no wire loads, so LVS compares against a copy without them
build/%_lvs.spice: build/%.spice
	grep -v -i 'cparasitic' $< > $@

# core and bias layouts from the Magic script
layout: build/layout/jorldo_core.gds build/jorldo_core_lvs.spice build/layout/jorldo_bias.gds

build/layout/%.gds: layout/jorldo_core.tcl scripts/add_extblock.py | build
	mkdir -p build/layout
	JORLDO_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/jorldo_core.tcl </dev/null
	@test -s $@ || { echo "magic did not write $@"; exit 1; }
	$(PYTHON_EXE) scripts/add_extblock.py $@

# picture of the drawn core for the docs
layout-picture: build/layout/jorldo_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/jorldo_core_layout.png 600

# datasheet plots from runs at tt, which need matplotlib
plots: all
	python3 doc/plots.py

# calibration FSM for d_cosim
rtl: build/jorldo_cal.vvp

build/jorldo_cal.vvp: rtl/jorldo_cal.sv | build
	iverilog -g2012 $(RTL_FLAGS) -s jorldo_cal -o $@ $<

# state-space model and the comparator model for ngspice
model: build/jorldo.osdi build/jorldo_comparator.osdi

build/%.osdi: model/%.va | build
	openvaf $< -o $@

rtl-check: build/jorldo_cal.vvp
	mkdir -p build/cal
	iverilog -g2012 -o build/cal/jorldo_cal_tb.vvp rtl/jorldo_cal.sv tb/jorldo_cal_tb.sv
	vvp -n build/cal/jorldo_cal_tb.vvp

rtl-test: rtl-check
	python3 scripts/cal_reset.py

# calibration FSM through the stock OpenROAD flow
flow:
	python3 flow/run_flow.py

# wake-up with calibration at the typical corner
sim: all
	signoff sim signoff/jorldo.toml startup --corner tt

# records outside CI, kept in the design notes
CROSSINGS := fast_hot_low tt_passive_wcs tt_passive_bcs
BLOCK_BENCHES := oneshot comparator ea trim_span shutdown headroom iq loadstep psrr startup
RECORD_JOBS ?= 4
RECORD_VIEW ?=

# run each block's shortest bench once at the crossings of the ranges
records: all
	mkdir -p build/records
	for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(RECORD_JOBS) -n 2 sh -c 'signoff sim records/crossings.toml $$0 --corner $$1 --samples 0 $(RECORD_VIEW) \
	  --out build/records/$$0-$$1 > build/records/$$0-$$1.log 2>&1; grep -h "^$$0 " build/records/$$0-$$1.log || echo "$$0 $$1: no figures"'

# comparator offset over 100 fixed-seed samples at slow_cold, and at fast_hot on both ends of the logic rail
# Each corner names its rails, so the low-rail row does not repeat the corner's own samples.
COMPARATOR_JOBS ?= 4
COMPARATOR_RECORDS := slow_cold:1.08 fast_hot:1.08,1.32

records-comparator: all
	mkdir -p build/records
	for record in $(COMPARATOR_RECORDS); do corner=$${record%%:*}; \
	  signoff sim signoff/jorldo.toml comparator --corner $$corner --at vlogic=$${record#*:} --samples 100 -j $(COMPARATOR_JOBS) \
	    --out build/records/comparator-$$corner > build/records/comparator-$$corner.log 2>&1; \
	  grep -h "^comparator " build/records/comparator-$$corner.log || echo "comparator $$corner: no figures"; done

# inner, outer and follower margins at every crossing of process, VIN and temperature, logic rail low
LOOP_CROSSINGS := $(foreach corner,tt slow_cold fast_hot,$(foreach vdd,1.62 1.98,$(foreach temp,-40 105,$(corner):$(vdd):$(temp))))

records-loop: all
	mkdir -p build/records
	for crossing in $(LOOP_CROSSINGS); do echo $$crossing | tr : ' '; done | \
	  xargs -P $(RECORD_JOBS) -n 3 sh -c 'name=loop-$$0-$$1-$$2; signoff sim signoff/jorldo.toml loop --corner $$0 --at vdd=$$1 --at temp=$$2 \
	  --at vlogic=1.08 --at iload=1e-4,1e-3,5e-3 --samples 0 -j 1 $(RECORD_VIEW) --out build/records/$$name > build/records/$$name.log 2>&1; \
	  grep -h "^loop " build/records/$$name.log || echo "loop $$0 vdd=$$1 temp=$$2: no figures"'

# wake-up with EN low in mid-calibration at tt, then the settle count at slow_cold
records-modes: all
	mkdir -p build/records
	for gap in 1e-7 1e-6; do \
	  signoff sim signoff/jorldo.toml startup --corner tt --samples 0 $(RECORD_VIEW) --at en_gap=$$gap --at tstop=44e-6 \
	    --out build/records/gap-$$gap | grep "^startup"; done
	for settle in 6 10 14; do \
	  rm -rf build/records/settle-$$settle && mkdir -p build/records/settle-$$settle && \
	  git ls-files | tar -cf - -T - | tar -xf - -C build/records/settle-$$settle && \
	  $(MAKE) -s -C build/records/settle-$$settle all RTL_FLAGS=-Pjorldo_cal.SETTLE=$$settle > /dev/null && \
	  (cd build/records/settle-$$settle && signoff sim signoff/jorldo.toml startup --corner slow_cold --samples 0 $(RECORD_VIEW) \
	    --out run | grep "^startup"); done

# output and comparator noise at the three corners for the datasheet
records-noise: all
	signoff sim records/noise.toml noise -j 3 --out build/records/noise | grep "^noise"

# trim model over 200 samples at tt, and VOUT at every code on five, outside CI
TRIM_JOBS ?= 2
trim-record: all
	mkdir -p build/trim-record
	signoff sim signoff/jorldo.toml trim_model --corner tt --samples 200 -j $(TRIM_JOBS) --out build/trim-record/model \
	  > build/trim-record/model.log 2>&1 || echo "trim_model record did not pass, see build/trim-record/model.log"
	signoff sim records/trim.toml trim_sweep --corner tt --samples 5 -j $(TRIM_JOBS) --out build/trim-record/sweep \
	  > build/trim-record/sweep.log 2>&1 || echo "trim_sweep record did not pass, see build/trim-record/sweep.log"
	python3 scripts/trim_record.py build/trim-record | tee build/trim-record/summary.rst

# the reset test runs under signoff and pytest, so only the self-check is added here
# The core's configuration runs beside the whole circuit's, since its DRC, LVS and extraction use one core.
test: all rtl-check
	python3 -m pytest -q tests
	signoff run signoff/jorldo_core.toml -j 3 > build/signoff_core.log 2>&1 & core=$$!; \
	  signoff run signoff/jorldo.toml -j $(SIGNOFF_JOBS) | tee build/signoff.log; \
	  wait $$core; cat build/signoff_core.log
	@tail -n 1 build/signoff_core.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || { echo "signoff of jorldo_core did not pass"; exit 1; }
	@tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || { echo "signoff of jorldo did not pass"; exit 1; }

build:
	mkdir -p build

clean:
	rm -rf build
