SHELL := /bin/bash
PYTHON ?= python3
KITS ?= sky130
CELLS_sky130 ?= ct_pump_pair ct_mim_pair

# the generators at the ends of their ranges, signed off beside the default cells
VARIANTS_sky130 = ct_pump_pair_smallest ct_pump_pair_large ct_mim_pair_smallest ct_mim_pair_quad
VARIANT_ct_pump_pair_smallest = --cell ct_pump_pair --diode-w 0.42u --diode-l 0.15u --switch-w 0.42u --switch-l 0.15u --c 2.65f
VARIANT_ct_pump_pair_large = --cell ct_pump_pair --diode-w 3u --diode-l 1u --switch-w 2u --switch-l 0.5u --c 40f
VARIANT_ct_mim_pair_smallest = --cell ct_mim_pair --units 1 --c 2.65f
VARIANT_ct_mim_pair_quad = --cell ct_mim_pair --units 4 --c 6f
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test signoff clean

all:
	@set -e; $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),$(PYTHON) -m coincidencetiler build --kit $(kit) --cell $(cell);))
	@set -e; $(foreach kit,$(KITS),$(foreach name,$(VARIANTS_$(kit)),$(PYTHON) -m coincidencetiler build --kit $(kit) --name $(name) $(VARIANT_$(name));))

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
