SHELL := /bin/bash
PYTHON ?= python3
KITS ?= sky130
CELLS_sky130 ?= ct_pump_pair ct_mim_pair
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test signoff clean

all:
	@set -e; $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),$(PYTHON) -m coincidencetiler build --kit $(kit) --cell $(cell);))

views: all
	@for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/*.spice views/$$kit/; done

test:
	$(PYTHON) -m pytest -q

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build
