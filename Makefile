SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check
KITS ?= sky130 sg13g2
CELLS_sky130 ?= ct_pump_pair ct_mim_pair ct_pfet_pair ct_latch_pair ct_enable_pair ct_clock_gate_pair ct_arbiter \
  ct_stage_pair ct_output_pair ct_sampler_pair
CELLS_sg13g2 ?= ct_pump_pair ct_mim_pair ct_pfet_pair ct_latch_pair ct_enable_pair ct_clock_gate_pair ct_arbiter \
  ct_stage_pair ct_output_pair ct_sampler_pair

# the generators at the ends of their ranges, signed off beside the default cells
VARIANTS_sky130 = ct_pump_pair_smallest ct_pump_pair_large ct_pump_pair_largest \
  ct_mim_pair_smallest ct_mim_pair_quad ct_mim_pair_largest ct_pfet_pair_smallest ct_pfet_pair_largest ct_pfet_pair_odd \
  ct_pump_pair_uneven ct_pump_pair_stage ct_pump_pair_output
VARIANT_sky130_ct_pump_pair_smallest = --cell ct_pump_pair --diode-w 0.42u --diode-l 0.15u --switch-w 0.42u --switch-l 0.15u --c 2.65f
VARIANT_sky130_ct_pump_pair_large = --cell ct_pump_pair --diode-w 3u --diode-l 1u --switch-w 2u --switch-l 0.5u --c 40f
VARIANT_sky130_ct_pump_pair_largest = --cell ct_pump_pair --diode-w 10u --diode-l 4u --switch-w 10u --switch-l 4u --c 200f
VARIANT_sky130_ct_mim_pair_smallest = --cell ct_mim_pair --units 1 --c 2.65f
VARIANT_sky130_ct_mim_pair_quad = --cell ct_mim_pair --units 4 --c 6f
VARIANT_sky130_ct_mim_pair_largest = --cell ct_mim_pair --units 32 --c 200f
VARIANT_sky130_ct_pump_pair_uneven = --cell ct_pump_pair --diode-w 0.42u --diode-l 0.45u --switch-w 9.76u --switch-l 2.925u --c 51.13f
VARIANT_sky130_ct_pump_pair_stage = --cell ct_pump_pair --diode-w 2u --diode-l 1u --switch-w 1u --switch-l 0.5u --c 96f
VARIANT_sky130_ct_pump_pair_output = --cell ct_pump_pair --diode-w 2u --diode-l 1u --switch-w 1u --switch-l 0.5u --c 192f
VARIANT_sky130_ct_pfet_pair_smallest = --cell ct_pfet_pair --param w=0.42 --param l=0.15
VARIANT_sky130_ct_pfet_pair_largest = --cell ct_pfet_pair --param w=10 --param l=4
VARIANT_sky130_ct_pfet_pair_odd = --cell ct_pfet_pair --param w=1.005 --param l=0.155

# sets of a random draw inside the ranges (seed 20261221) that once failed DRC, kept as variants
VARIANTS_sky130 += ct_pump_pair_r2 ct_pump_pair_r3 ct_pump_pair_r4 ct_pump_pair_r7 ct_pump_pair_r12 \
  ct_pump_pair_r15 ct_pump_pair_r16 ct_pump_pair_r19 ct_mim_pair_r1 ct_mim_pair_r3 ct_mim_pair_r4 \
  ct_mim_pair_r5 ct_mim_pair_r6 ct_mim_pair_r7 ct_mim_pair_r8 ct_mim_pair_r9 ct_mim_pair_r10 ct_mim_pair_r11
VARIANT_sky130_ct_pump_pair_r2 = --cell ct_pump_pair --diode-w 3.175 --diode-l 1.290 --switch-w 0.955 --switch-l 1.095 --c 3.72f
VARIANT_sky130_ct_pump_pair_r3 = --cell ct_pump_pair --diode-w 2.660 --diode-l 0.875 --switch-w 1.400 --switch-l 1.385 --c 6.82f
VARIANT_sky130_ct_pump_pair_r4 = --cell ct_pump_pair --diode-w 1.960 --diode-l 1.390 --switch-w 1.875 --switch-l 1.120 --c 11.08f
VARIANT_sky130_ct_pump_pair_r7 = --cell ct_pump_pair --diode-w 3.275 --diode-l 1.315 --switch-w 2.565 --switch-l 1.640 --c 19.65f
VARIANT_sky130_ct_pump_pair_r12 = --cell ct_pump_pair --diode-w 2.705 --diode-l 0.325 --switch-w 0.695 --switch-l 1.360 --c 18.40f
VARIANT_sky130_ct_pump_pair_r15 = --cell ct_pump_pair --diode-w 2.935 --diode-l 1.765 --switch-w 3.475 --switch-l 1.510 --c 16.39f
VARIANT_sky130_ct_pump_pair_r16 = --cell ct_pump_pair --diode-w 2.815 --diode-l 0.650 --switch-w 0.815 --switch-l 1.335 --c 13.15f
VARIANT_sky130_ct_pump_pair_r19 = --cell ct_pump_pair --diode-w 3.985 --diode-l 1.535 --switch-w 0.985 --switch-l 0.505 --c 7.50f
VARIANT_sky130_ct_mim_pair_r1 = --cell ct_mim_pair --units 2 --c 22.97f
VARIANT_sky130_ct_mim_pair_r3 = --cell ct_mim_pair --units 4 --c 41.05f
VARIANT_sky130_ct_mim_pair_r4 = --cell ct_mim_pair --units 4 --c 50.27f
VARIANT_sky130_ct_mim_pair_r5 = --cell ct_mim_pair --units 7 --c 27.64f
VARIANT_sky130_ct_mim_pair_r6 = --cell ct_mim_pair --units 6 --c 44.17f
VARIANT_sky130_ct_mim_pair_r7 = --cell ct_mim_pair --units 4 --c 32.66f
VARIANT_sky130_ct_mim_pair_r8 = --cell ct_mim_pair --units 7 --c 31.83f
VARIANT_sky130_ct_mim_pair_r9 = --cell ct_mim_pair --units 8 --c 56.08f
VARIANT_sky130_ct_mim_pair_r10 = --cell ct_mim_pair --units 6 --c 49.34f
VARIANT_sky130_ct_mim_pair_r11 = --cell ct_mim_pair --units 5 --c 55.83f

# the same ends on sg13g2, and one set whose sizes and MIM sides are odd multiples of the 5 nm grid; on both kits
# a narrow diode beside a wide switch, a set of a random draw on sg13g2 (seed 20261224) that once failed M1.a
VARIANTS_sg13g2 = ct_pump_pair_smallest ct_pump_pair_largest ct_pump_pair_odd ct_mim_pair_smallest \
  ct_mim_pair_largest ct_mim_pair_odd ct_pfet_pair_smallest ct_pfet_pair_largest ct_pfet_pair_odd ct_pump_pair_uneven \
  ct_pump_pair_stage ct_pump_pair_output ct_pump_pair_output_small
VARIANT_sg13g2_ct_pump_pair_smallest = --cell ct_pump_pair --diode-w 0.3u --diode-l 0.13u --switch-w 0.3u --switch-l 0.13u --c 2.15f
VARIANT_sg13g2_ct_pump_pair_largest = --cell ct_pump_pair --diode-w 10u --diode-l 4u --switch-w 10u --switch-l 4u --c 200f
VARIANT_sg13g2_ct_pump_pair_odd = --cell ct_pump_pair --diode-w 1.005u --diode-l 0.505u --switch-w 0.715u --switch-l 0.135u --c 16.02f
VARIANT_sg13g2_ct_mim_pair_smallest = --cell ct_mim_pair --units 1 --c 2.15f
VARIANT_sg13g2_ct_mim_pair_largest = --cell ct_mim_pair --units 32 --c 200f
VARIANT_sg13g2_ct_mim_pair_odd = --cell ct_mim_pair --units 3 --c 25.93f
VARIANT_sg13g2_ct_pump_pair_uneven = --cell ct_pump_pair --diode-w 0.3u --diode-l 0.45u --switch-w 9.76u --switch-l 2.925u --c 51.13f
VARIANT_sg13g2_ct_pump_pair_stage = --cell ct_pump_pair --diode-w 4u --diode-l 2u --switch-w 1u --switch-l 0.5u --c 48f
VARIANT_sg13g2_ct_pump_pair_output = --cell ct_pump_pair --diode-w 4u --diode-l 2u --switch-w 1u --switch-l 0.5u --c 96f
VARIANT_sg13g2_ct_pump_pair_output_small = --cell ct_pump_pair --diode-w 4u --diode-l 2u --switch-w 1u --switch-l 0.5u --c 64f
VARIANT_sg13g2_ct_pfet_pair_smallest = --cell ct_pfet_pair --param w=0.3 --param l=0.13
VARIANT_sg13g2_ct_pfet_pair_largest = --cell ct_pfet_pair --param w=10 --param l=4
VARIANT_sg13g2_ct_pfet_pair_odd = --cell ct_pfet_pair --param w=1.005 --param l=0.135

# the slice primitives at the ends of their ranges, and sizes that are odd multiples of the grid
VARIANTS_sky130 += ct_latch_pair_smallest ct_latch_pair_largest ct_latch_pair_odd ct_enable_pair_smallest ct_enable_pair_largest ct_enable_pair_odd ct_clock_gate_pair_smallest ct_clock_gate_pair_largest ct_clock_gate_pair_odd ct_arbiter_smallest ct_arbiter_largest ct_arbiter_odd
VARIANT_sky130_ct_latch_pair_smallest = --cell ct_latch_pair --param first_wn=0.42 --param first_wp=0.42 --param first_l=0.15 --param limit_wn=0.42 --param limit_wp=0.42 --param limit_l=0.15 --param switch_w=0.42 --param switch_l=0.15 --param cc_ff=2.7 --param logic_wn=0.42 --param logic_wp=0.42 --param logic_l=0.15
VARIANT_sky130_ct_latch_pair_largest = --cell ct_latch_pair --param first_wn=10 --param first_wp=10 --param first_l=4 --param limit_wn=10 --param limit_wp=10 --param limit_l=4 --param switch_w=10 --param switch_l=4 --param cc_ff=100 --param logic_wn=10 --param logic_wp=10 --param logic_l=4
VARIANT_sky130_ct_latch_pair_odd = --cell ct_latch_pair --param first_wn=1.005 --param first_wp=1.005 --param first_l=0.155 --param limit_wn=1.005 --param limit_wp=1.005 --param limit_l=0.155 --param switch_w=1.005 --param switch_l=0.155 --param cc_ff=20.5 --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.155
VARIANT_sky130_ct_enable_pair_smallest = --cell ct_enable_pair --param logic_wn=0.42 --param logic_wp=0.42 --param logic_l=0.15
VARIANT_sky130_ct_enable_pair_largest = --cell ct_enable_pair --param logic_wn=10 --param logic_wp=10 --param logic_l=4
VARIANT_sky130_ct_enable_pair_odd = --cell ct_enable_pair --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.155
VARIANT_sky130_ct_clock_gate_pair_smallest = --cell ct_clock_gate_pair --param logic_wn=0.42 --param logic_wp=0.42 --param logic_l=0.15 --param driver_wn=0.42 --param driver_wp=0.42 --param driver_fingers=1
VARIANT_sky130_ct_clock_gate_pair_largest = --cell ct_clock_gate_pair --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param driver_wn=10 --param driver_wp=10 --param driver_fingers=8
VARIANT_sky130_ct_clock_gate_pair_odd = --cell ct_clock_gate_pair --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.155 --param driver_wn=1.005 --param driver_wp=1.005 --param driver_fingers=3
VARIANT_sky130_ct_arbiter_smallest = --cell ct_arbiter --param logic_wn=0.42 --param logic_wp=0.42 --param logic_l=0.15 --param filter_wn=0.42 --param filter_wp=0.42
VARIANT_sky130_ct_arbiter_largest = --cell ct_arbiter --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param filter_wn=10 --param filter_wp=10
VARIANT_sky130_ct_arbiter_odd = --cell ct_arbiter --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.155 --param filter_wn=1.005 --param filter_wp=1.005
VARIANTS_sg13g2 += ct_latch_pair_smallest ct_latch_pair_largest ct_latch_pair_odd ct_enable_pair_smallest ct_enable_pair_largest ct_enable_pair_odd ct_clock_gate_pair_smallest ct_clock_gate_pair_largest ct_clock_gate_pair_odd ct_arbiter_smallest ct_arbiter_largest ct_arbiter_odd
VARIANT_sg13g2_ct_latch_pair_smallest = --cell ct_latch_pair --param first_wn=0.3 --param first_wp=0.3 --param first_l=0.13 --param limit_wn=0.3 --param limit_wp=0.3 --param limit_l=0.13 --param switch_w=0.3 --param switch_l=0.13 --param cc_ff=2.2 --param logic_wn=0.3 --param logic_wp=0.3 --param logic_l=0.13
VARIANT_sg13g2_ct_latch_pair_largest = --cell ct_latch_pair --param first_wn=10 --param first_wp=10 --param first_l=4 --param limit_wn=10 --param limit_wp=10 --param limit_l=4 --param switch_w=10 --param switch_l=4 --param cc_ff=100 --param logic_wn=10 --param logic_wp=10 --param logic_l=4
VARIANT_sg13g2_ct_latch_pair_odd = --cell ct_latch_pair --param first_wn=1.005 --param first_wp=1.005 --param first_l=0.135 --param limit_wn=1.005 --param limit_wp=1.005 --param limit_l=0.135 --param switch_w=1.005 --param switch_l=0.135 --param cc_ff=20.5 --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.135
VARIANT_sg13g2_ct_enable_pair_smallest = --cell ct_enable_pair --param logic_wn=0.3 --param logic_wp=0.3 --param logic_l=0.13
VARIANT_sg13g2_ct_enable_pair_largest = --cell ct_enable_pair --param logic_wn=10 --param logic_wp=10 --param logic_l=4
VARIANT_sg13g2_ct_enable_pair_odd = --cell ct_enable_pair --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.135
VARIANT_sg13g2_ct_clock_gate_pair_smallest = --cell ct_clock_gate_pair --param logic_wn=0.3 --param logic_wp=0.3 --param logic_l=0.13 --param driver_wn=0.3 --param driver_wp=0.3 --param driver_fingers=1
VARIANT_sg13g2_ct_clock_gate_pair_largest = --cell ct_clock_gate_pair --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param driver_wn=10 --param driver_wp=10 --param driver_fingers=8
VARIANT_sg13g2_ct_clock_gate_pair_odd = --cell ct_clock_gate_pair --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.135 --param driver_wn=1.005 --param driver_wp=1.005 --param driver_fingers=3
VARIANT_sg13g2_ct_arbiter_smallest = --cell ct_arbiter --param logic_wn=0.3 --param logic_wp=0.3 --param logic_l=0.13 --param filter_wn=0.3 --param filter_wp=0.3
VARIANT_sg13g2_ct_arbiter_largest = --cell ct_arbiter --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param filter_wn=10 --param filter_wp=10
VARIANT_sg13g2_ct_arbiter_odd = --cell ct_arbiter --param logic_wn=1.005 --param logic_wp=1.005 --param logic_l=0.135 --param filter_wn=1.005 --param filter_wp=1.005

# the pump stage, output and sampler at the ends of their ranges, and sizes that are odd multiples of the grid
VARIANTS_sky130 += ct_stage_pair_smallest ct_stage_pair_largest ct_stage_pair_odd ct_output_pair_smallest ct_output_pair_largest ct_output_pair_odd ct_sampler_pair_smallest ct_sampler_pair_largest ct_sampler_pair_odd
VARIANT_sky130_ct_stage_pair_smallest = --cell ct_stage_pair --param diode_w=0.42 --param diode_l=0.15 --param switch_w=0.42 --param switch_l=0.15 --param c_ff=2.65
VARIANT_sky130_ct_stage_pair_largest = --cell ct_stage_pair --param diode_w=10 --param diode_l=4 --param switch_w=10 --param switch_l=4 --param c_ff=200
VARIANT_sky130_ct_stage_pair_odd = --cell ct_stage_pair --param diode_w=2.005 --param diode_l=1.005 --param switch_w=1.005 --param switch_l=0.155 --param c_ff=47.37
VARIANT_sky130_ct_output_pair_smallest = --cell ct_output_pair --param diode_w=0.42 --param diode_l=0.15 --param switch_w=0.42 --param switch_l=0.15 --param cout_ff=2.65 --param filter_wn=0.42 --param filter_wp=0.42 --param filter_l=0.15 --param filter_c_ff=2.65
VARIANT_sky130_ct_output_pair_largest = --cell ct_output_pair --param diode_w=10 --param diode_l=4 --param switch_w=10 --param switch_l=4 --param cout_ff=400 --param filter_wn=10 --param filter_wp=10 --param filter_l=4 --param filter_c_ff=200
VARIANT_sky130_ct_output_pair_odd = --cell ct_output_pair --param diode_w=2.005 --param diode_l=1.005 --param switch_w=1.005 --param switch_l=0.155 --param cout_ff=63.41 --param filter_wn=0.505 --param filter_wp=0.505 --param filter_l=1.005 --param filter_c_ff=39.77
VARIANT_sky130_ct_sampler_pair_smallest = --cell ct_sampler_pair --param sample_wn=0.42 --param sample_wp=0.42 --param sample_l=0.15 --param hold_ff=2.65 --param boost_ff=2.65 --param follow_w=0.42 --param logic_wn=0.42 --param logic_wp=0.42 --param logic_l=0.15 --param delay_l=0.15
VARIANT_sky130_ct_sampler_pair_largest = --cell ct_sampler_pair --param sample_wn=10 --param sample_wp=10 --param sample_l=4 --param hold_ff=2000 --param boost_ff=400 --param follow_w=10 --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param delay_l=4
VARIANT_sky130_ct_sampler_pair_odd = --cell ct_sampler_pair --param sample_wn=8.005 --param sample_wp=8.005 --param sample_l=0.155 --param hold_ff=999.3 --param boost_ff=54.61 --param follow_w=4.005 --param logic_wn=0.505 --param logic_wp=1.005 --param logic_l=0.155 --param delay_l=0.505
VARIANTS_sg13g2 += ct_stage_pair_smallest ct_stage_pair_largest ct_stage_pair_odd ct_output_pair_smallest ct_output_pair_largest ct_output_pair_odd ct_sampler_pair_smallest ct_sampler_pair_largest ct_sampler_pair_odd
VARIANT_sg13g2_ct_stage_pair_smallest = --cell ct_stage_pair --param diode_w=0.3 --param diode_l=0.13 --param switch_w=0.3 --param switch_l=0.13 --param c_ff=2.15
VARIANT_sg13g2_ct_stage_pair_largest = --cell ct_stage_pair --param diode_w=10 --param diode_l=4 --param switch_w=10 --param switch_l=4 --param c_ff=200
VARIANT_sg13g2_ct_stage_pair_odd = --cell ct_stage_pair --param diode_w=2.005 --param diode_l=1.005 --param switch_w=1.005 --param switch_l=0.135 --param c_ff=47.37
VARIANT_sg13g2_ct_output_pair_smallest = --cell ct_output_pair --param diode_w=0.3 --param diode_l=0.13 --param switch_w=0.3 --param switch_l=0.13 --param cout_ff=2.15 --param filter_wn=0.3 --param filter_wp=0.3 --param filter_l=0.13 --param filter_c_ff=2.15
VARIANT_sg13g2_ct_output_pair_largest = --cell ct_output_pair --param diode_w=10 --param diode_l=4 --param switch_w=10 --param switch_l=4 --param cout_ff=400 --param filter_wn=10 --param filter_wp=10 --param filter_l=4 --param filter_c_ff=200
VARIANT_sg13g2_ct_output_pair_odd = --cell ct_output_pair --param diode_w=2.005 --param diode_l=1.005 --param switch_w=1.005 --param switch_l=0.135 --param cout_ff=63.41 --param filter_wn=0.505 --param filter_wp=0.505 --param filter_l=1.005 --param filter_c_ff=39.77
VARIANT_sg13g2_ct_sampler_pair_smallest = --cell ct_sampler_pair --param sample_wn=0.3 --param sample_wp=0.3 --param sample_l=0.13 --param hold_ff=2.15 --param boost_ff=2.15 --param follow_w=0.3 --param logic_wn=0.3 --param logic_wp=0.3 --param logic_l=0.13 --param delay_l=0.13
VARIANT_sg13g2_ct_sampler_pair_largest = --cell ct_sampler_pair --param sample_wn=10 --param sample_wp=10 --param sample_l=4 --param hold_ff=2000 --param boost_ff=400 --param follow_w=10 --param logic_wn=10 --param logic_wp=10 --param logic_l=4 --param delay_l=4
VARIANT_sg13g2_ct_sampler_pair_odd = --cell ct_sampler_pair --param sample_wn=8.005 --param sample_wp=8.005 --param sample_l=0.135 --param hold_ff=999.3 --param boost_ff=54.61 --param follow_w=4.005 --param logic_wn=0.505 --param logic_wp=1.005 --param logic_l=0.135 --param delay_l=0.505

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views test check-mim check-npc signoff clean

all: $(VENV)/built
	@set -e; $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),$(PYTHON) -m coincidencetiler build --kit $(kit) --cell $(cell);))
	@set -e; $(foreach kit,$(KITS),$(foreach name,$(VARIANTS_$(kit)),$(PYTHON) -m coincidencetiler build --kit $(kit) --name $(name) $(VARIANT_$(kit)_$(name));))

views: all
	@for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/*.spice views/$$kit/; done

# the tests measure the built cells too, so they build them first
test: $(VENV)/tested all
	$(PYTHON) -m pytest -q

# the project's own check of Via4 to MIM spacing and of the Vmim cuts on every SG13G2 cell, which no deck of
# sign-off's SG13G2 DRC checks
check-mim: KITS = sg13g2
check-mim: all
	$(PYTHON) -m coincidencetiler.checks.mim signoff/sg13g2.toml

# the project's own check of npc about each poly contact (licon.15) and of its spacing to the gates (npc.4) on
# every SKY130 cell; sign-off's SKY130 DRC checks npc about a poly contact only inside areaid:core
check-npc: KITS = sky130
check-npc: all
	$(PYTHON) -m coincidencetiler.checks.npc signoff/sky130.toml

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; exit $$status

# set-up in a virtual environment of the project's own, since the system's python3 may refuse pip (PEP 668)
$(VENV)/built: pyproject.toml
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PIP) -e .
	touch $@

$(VENV)/tested: $(VENV)/built
	$(PIP) -e '.[test]'
	touch $@

clean:
	rm -rf build
