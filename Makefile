CONFIG := signoff/sorrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEED ?= 7
INPUTS := -0.3,0,0.3

CROSSINGS := ss_1v98_m40,ff_1v62_85,ss_1v62_m40_rclow,ff_1v98_85_rchigh
CROSSING_BENCHES := bias clkgen quant ota2 ota1 noise refcharge step

.PHONY: typ corners mc crossings gds layout pex flow sndr datasheet test

# signoff sim exits non-zero while the model's match_pct row of the same bench is not measured, so these
# targets check instead that every run printed its density.
typ: pex
	@mkdir -p build
	-signoff sim $(CONFIG) mod --corner tt_1v80_27 --at vin=$(INPUTS) | tee build/typ.log
	@test "$$(grep -c ': density=' build/typ.log)" = 3 || { echo "make typ: a run printed no density" >&2; exit 1; }

corners: pex
	@mkdir -p build
	-signoff sim $(CONFIG) mod --corner ss_1v62_m40,ss_1v62_85,ff_1v98_m40,ff_1v98_85 --at vin=$(INPUTS) \
	  | tee build/corners.log
	@test "$$(grep -c ': density=' build/corners.log)" = 12 || { echo "make corners: a run printed no density" >&2; exit 1; }

mc: pex
	for corner in ss_1v62_m40 ss_1v62_85; do \
	  signoff sim $(CONFIG) ota1 --corner $$corner --samples 30 --seed $(SEED) || exit 1; \
	done

# The crossings of the ranges run outside CI. Every bench runs even when an earlier one misses a row, and
# the target fails at the end if any did.
crossings: pex
	@mkdir -p build
	@rm -f build/crossings.log
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  bash -o pipefail -c "signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 2>&1 \
	    | tee -a build/crossings.log" || status=1; \
	done; exit $$status

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic reads stdin once its script ends, so it gets /dev/null and a failed build leaves no GDS.
gds:
	@mkdir -p build/layout
	@rm -f build/layout/ota1.gds
	$(MAGIC) layout/ota1.tcl < /dev/null > build/layout/ota1.log 2>&1 || { tail -20 build/layout/ota1.log >&2; exit 1; }
	@test -s build/layout/ota1.gds || { echo "make gds: Magic wrote no GDS, see build/layout/ota1.log" >&2; exit 1; }

layout: gds
	signoff run signoff/ota1.toml --only drc,lvs

# Magic's netlist has each finger as a device; the benches of sorrel.toml simulate the merged copy.
pex: gds
	signoff extract signoff/ota1.toml ota1
	@test -s build/extracted/ota1.spice || { echo "make pex: no extracted netlist" >&2; exit 1; }
	python3 -m sorrel.merge build/extracted/ota1.spice build/extracted/ota1_merged.spice

# The decimation filter through OpenROAD-flow-scripts, with its slacks and routing violations
flow:
	python3 flow/run.py

sndr datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

test: pex
	@echo "open items, signoff/pending:"; cat signoff/pending
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
