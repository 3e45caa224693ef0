PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim test unit layout picture signoff arrivals tradeoff crossings review highrate datasheet clean

all: sim

setup:
	@$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }

# main job: the 512-count staircase at the typical corner
sim: setup
	signoff sim signoff/bogtally.toml count --corner tt

test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q tools/tests benches/tests model/tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# follower sizings side by side at the extreme corners, recorded in the design review
tradeoff:
	mkdir -p build
	$(PYTHON) benches/tradeoff.py ss_cold ff_hot | tee build/tradeoff.md

# drawn core: counter_cell and ota from the kit's device generators
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@for cell in counter_cell ota core; do \
	  test -s build/layout/$$cell.gds || { cat build/layout.log; echo "layout: $$cell.gds was not written"; exit 1; }; \
	done

picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/layout.png

arrivals:
	$(PYTHON) benches/arrivals.py

# doc/datasheet.md and its plots, from the last make signoff and make highrate
datasheet: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/datasheet.py --run build/signoff --highrate build/highrate

clean:
	rm -rf build

# RUNS OUTSIDE SIGN-OFF
# Each run prints its table and writes it to build/NAME.md. A run that cannot run stops the
# target, while a missed row is a result and is printed with the table.
SIM_JOBS ?= 2
CROSSINGS_CONFIG := benches/crossings/crossings.toml
CROSSINGS := sf_cold,ff_hot_lowvdd,fs_hot,ss_cold_rclow,ff_hot_rchigh
CROSSING_BENCHES := frontend stability step coarse
REVIEW_CORNERS := tt,ss_cold,ff_hot
REVIEW_BENCHES := vddstep junctions levels

# figures printed for a bench, all of them where none are listed
figures_frontend := width_ns,gap_min_ns
figures_stability := follower_error_mv,follower_error_span_mv,phase_margin_deg,gain_db
figures_step := step_mv,miscounts
figures_coarse := ratio,ratio_bottom,fine_step_mv,guard_fine_mean_mv,guard_residual_mv
figures_vddstep := guard_error_mv,shift_up_1ns_mv,shift_up_2ns_mv,shift_up_5ns_mv,shift_up_10ns_mv,shift_up_20ns_mv,shift_up_40ns_mv,shift_down_1ns_mv,shift_down_2ns_mv,shift_down_5ns_mv,shift_down_10ns_mv,shift_down_20ns_mv,shift_down_40ns_mv,guard_shift_mv
figures_junctions := dc_fine_int_mv,dc_fine_pkt_mv,dc_coarse_pktc_mv,ramp_pktc_mv,forward_bias_held_mv,forward_bias_mv,pktc_offset_mv,count_pkt_mv
figures_levels := packet_ratio,cpp_ff,cswing_ff,cp_ff,cint_ff,cswing_at150_ff,cswing_at250_ff,cswing_at350_ff,cswing_at450_ff,cswing_at550_ff,cpp_at150_ff,cpp_at250_ff,cpp_at350_ff,cpp_at450_ff,cpp_at550_ff,vos_at150_mv,vos_at250_mv,vos_at350_mv,vos_at450_mv,vos_at550_mv,zero_step_at150_uv,zero_step_at250_uv,zero_step_at350_uv,zero_step_at450_uv,zero_step_at550_uv,q_at150_fc,q_at250_fc,q_at350_fc,q_at450_fc,q_at550_fc,ci_at150_ff,ci_at250_ff,ci_at350_ff,ci_at450_ff,ci_at550_ff,q_least_fc,q_most_fc,q_span_fc,ci_least_ff,ci_most_ff,ci_span_ff

requests = $(foreach bench,$(1),$(bench)$(if $(figures_$(bench)),:$(figures_$(bench))))

# signoff sim exits 1 on a missed row as well as on a voided run, so its exit code is kept
# and figures.py tells the two apart from its printout.
define simulate
	@mkdir -p build
	@echo "signoff sim $(1) $(2) --corner $(3)"
	@{ signoff sim $(1) $(2) --corner $(3) --samples 0 -j $(SIM_JOBS) --out build/$(4); \
	  echo $$? > build/$(4).rc; } | tee build/$(4).log
	@$(PYTHON) benches/figures.py build/$(4) $(3) $(call requests,$(2)) \
	  --log build/$(4).log --table build/$(4).md
	@if [ -f build/$(4)/spec/table.md ] && [ $$(wc -l < build/$(4)/spec/table.md) -gt 2 ]; then \
	  echo; cat build/$(4)/spec/table.md; \
	  { echo; cat build/$(4)/spec/table.md; } >> build/$(4).md; fi
	@echo "signoff sim exit $$(cat build/$(4).rc), table in build/$(4).md"
endef

crossings: setup
	$(call simulate,$(CROSSINGS_CONFIG),$(CROSSING_BENCHES),$(CROSSINGS),crossings)

review: setup
	$(call simulate,signoff/bogtally.toml,$(REVIEW_BENCHES),$(REVIEW_CORNERS),review)

# Poisson trains through the whole channel in both ranges against both dead-time responses, and
# the model's mean step in build/highrate/mean_step.txt, at typical
highrate: setup
	$(call simulate,signoff/bogtally.toml,model highrate_30 highrate_100 highrate_coarse_30 highrate_coarse_100,tt,highrate)
	$(PYTHON) tools/highrate.py table build/highrate tt | tee -a build/highrate.md
