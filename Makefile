CONFIG := signoff/sorrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27
SEED ?= 7
INPUTS := -0.3,0,0.3

.PHONY: typ corners mc layout pex sndr datasheet test

typ:
	signoff sim $(CONFIG) mod --corner tt_1v80_27 --at vin=$(INPUTS)

corners:
	for corner in ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85; do \
	  signoff sim $(CONFIG) mod --corner $$corner --at vin=$(INPUTS) || exit 1; \
	done

mc:
	for corner in ss_1v62_m40 ss_1v62_85; do \
	  signoff sim $(CONFIG) ota1 --corner $$corner --samples 30 --seed $(SEED) || exit 1; \
	done

layout pex sndr datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

test:
	@echo "open items, signoff/pending:"; cat signoff/pending
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
