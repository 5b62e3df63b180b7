# divsar build and run targets
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SEED ?= 7
CONFIG := signoff/divsar.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist layout extracted pex typ corners mc cal test signoff clean crossed logic flow datasheet

all: netlist

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, and netlists started together need the memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; exit 1; }

# signoff sim exits non-zero on a row it cannot measure yet (model_agreement before the model
# exists), so every bench of a target runs, and the target then fails on a log without rows or on
# a row that missed or went unmeasured, unless signoff/pending lists that row
RUNS := build/runs
VERDICT = for log in $(1); do grep -q '^row ' $$log || { echo "$$log: no row was judged"; exit 1; }; done; \
	pending=$$(sed -n 's/^divsar:spec:\([^ ]*\).*/\1/p' signoff/pending); \
	open=$$(grep -h '^row ' $(1) | grep -E '^row [^,]*, (missed|not measured)' | sed 's/^row \([^,]*\),.*/\1/' | sort -u | grep -vxF "$$pending"); \
	if [ -n "$$open" ]; then echo "rows not met:" $$open; exit 1; fi; echo "every row met or pending"

# Magic waits for input after a script error, so stdin is closed to make it quit
layout:
	@mkdir -p build/layout
	rm -f build/layout/comparator.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/comparator.gds || { echo "magic wrote no GDS (see build/layout/magic.log)"; exit 1; }

# Magic writes each trim finger as a device of its own, and the benches simulate the netlist with
# parallel fingers merged, which takes about a quarter off a core run and reads the same codes
EXTRACTED := build/extracted/comparator_merged.spice

extracted: netlist layout
	signoff extract signoff/comparator.toml comparator -D extracted= --out build/signoff/extract
	$(PYTHON) python/divsar/merge.py build/extracted/comparator.spice $(EXTRACTED)

pex: extracted
	@mkdir -p $(RUNS) && rm -f $(RUNS)/pex.*.log
	signoff run signoff/comparator.toml --only drc,lvs,pex
	signoff sim $(CONFIG) decision --corner typ 2>&1 | tee $(RUNS)/pex.decision.log
	signoff sim $(CONFIG) noise --corner typ 2>&1 | tee $(RUNS)/pex.noise.log
	signoff sim $(CONFIG) offsets --corner typ --samples 2 --seed $(SEED) 2>&1 | tee $(RUNS)/pex.offsets.log
	@$(call VERDICT,$(RUNS)/pex.decision.log $(RUNS)/pex.noise.log $(RUNS)/pex.offsets.log)

typ: extracted
	@mkdir -p $(RUNS) && rm -f $(RUNS)/typ.*.log
	signoff sim $(CONFIG) levels --corner typ 2>&1 | tee $(RUNS)/typ.levels.log
	signoff sim $(CONFIG) sine --corner typ 2>&1 | tee $(RUNS)/typ.sine.log
	@$(call VERDICT,$(RUNS)/typ.levels.log $(RUNS)/typ.sine.log)

corners: extracted
	@mkdir -p $(RUNS) && rm -f $(RUNS)/corners.*.log
	for corner in slow_cold slow_hot fast_cold; do \
	  signoff sim $(CONFIG) levels --corner $$corner 2>&1 | tee $(RUNS)/corners.$$corner.log; done
	@$(call VERDICT,$(RUNS)/corners.slow_cold.log $(RUNS)/corners.slow_hot.log $(RUNS)/corners.fast_cold.log)

# the reference and eight more comparators; signoff draws at least two samples
mc: extracted
	DIVSAR_COMPARATORS=9 signoff sim $(CONFIG) offsets --corner typ --samples 2 --seed $(SEED); \
	status=$$?; \
	for log in build/signoff/divsar.sim.offsets/spec/offsets/*/command.log; do \
	  echo "== $$(basename $$(dirname $$log))"; grep -E '^(reference|comparator)' $$log | grep -v ' = '; \
	done; \
	exit $$status

# background calibration of the model at typ: each comparator's trim against conversions and the
# figures before and after, for two mismatch draws (signoff draws at least two)
cal: extracted
	@mkdir -p $(RUNS)
	signoff sim $(CONFIG) model --corner typ --samples 2 --seed $(SEED) >$(RUNS)/cal.log 2>&1; \
	cat $(RUNS)/cal.log; \
	for log in build/signoff/divsar.sim.model/spec/model/*/command.log; do \
	  echo "== $$(basename $$(dirname $$log))"; sed -n '/^calibration logic/,$$p' $$log; \
	done
	@$(call VERDICT,$(RUNS)/cal.log)

# calibration logic: its Icarus bench, and the stock OpenROAD flow with the routed netlist's power
logic:
	@mkdir -p $(RUNS) && rm -f $(RUNS)/logic.log
	signoff sim $(CONFIG) logic --corner typ 2>&1 | tee $(RUNS)/logic.log
	@$(call VERDICT,$(RUNS)/logic.log)

flow:
	@mkdir -p $(RUNS) && rm -f $(RUNS)/flow.log
	signoff sim $(CONFIG) flow --corner typ 2>&1 | tee $(RUNS)/flow.log
	@$(call VERDICT,$(RUNS)/flow.log)

test:
	$(PYTHON) -m pytest -q tests

# plots and result table of doc/datasheet.md from the last `signoff run signoff/divsar.toml`
datasheet:
	$(PYTHON) python/divsar/datasheet.py build/signoff/divsar doc/datasheet

signoff: extracted
	signoff run $(CONFIG)

clean:
	rm -rf build

# each block's shortest bench at the crossed corners, one run at a time; not part of CI
CROSSED := ff_hot_low ss_cold_high sf_cold sf_hot fs_cold fs_hot ss_bcs ff_wcs
CROSSED_BENCHES ?= ron switch dac decision noise trim
crossed: extracted
	@mkdir -p build/crossed
	@status=0; for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do \
	  signoff sim corners/crossed.toml $$bench --corner $$corner >build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -E '^row ' build/crossed/$$bench.$$corner.log | sed "s/^/$$bench $$corner: /"; \
	done; done; exit $$status
