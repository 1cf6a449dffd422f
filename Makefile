# ==============================================================================
# Makefile  komet-lna tests, sign-off and benches
# ==============================================================================

PYTHON  ?= python3
CONFIG  ?= signoff/komet_lna.toml
BENCH   ?= tran
CORNER  ?= tt

.PHONY: all setup test signoff sim crossings typical wiring rebuilt records noise plots layout merged compare clean

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES  := lna_amp lna_buffer lna_trim_dac lna_esd_diodes lna_esd_clamp lna_decap lna_mode lna_lowgain
DRAWN   := $(basename $(notdir $(wildcard $(addprefix layout/,$(addsuffix .tcl,$(LEAVES) lna_core)))))

all: test signoff

# ------------------------------------------------------------------------------
# Set-up and tests
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: layout merged rebuilt
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner, e.g. make sim BENCH=rf CORNER=ss_hot
sim: merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Shortest bench of each block at the crossing corners, once, outside CI. The
# figures are recorded in the design notes, failures too.
CROSSINGS ?= ss_cold_1v98 ff_hot_1v62 ss_rlow_cold ss_rlow_hot ff_rhigh_cold ff_rhigh_hot
CROSSING_BENCHES ?= rf trim stab esd powerup dac

crossings: layout merged
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      >build/crossings/$$corner.$$bench.log 2>&1 || echo "crossings: $$bench failed at $$corner"; \
	    grep "^$$bench $$corner" build/crossings/$$corner.$$bench.log || echo "crossings: $$bench printed nothing at $$corner"; \
	  done; \
	done | tee build/crossings/summary.txt

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each leaf is drawn by its own Magic script in a folder of its own, because
# the generators write their device cells beside the layout, and the GDS is
# copied to build/gds/ for sign-off.
layout: $(addprefix build/gds/,$(addsuffix .gds,$(DRAWN)))

build/gds/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { echo "layout: $* wrote no GDS" >&2; tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# The core reads the drawn leaves' GDS.
build/gds/lna_core.gds: $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES)))

# Each leaf's extraction with its parallel fingers merged, which the macro's
# configurations simulate (benches/macro.toml). The leaves' own configurations
# keep Magic's netlist.
merged: build/merged/done

build/merged/done: $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES))) $(addprefix cells/,$(addsuffix .sp,$(LEAVES))) komet_lna/merge.py
	$(PYTHON) -m komet_lna.merge build/merged
	touch $@

# The macro's benches on the merged and on Magic's finger-by-finger netlists,
# side by side, outside CI (make -j5 compare). The figures and their
# differences are recorded in the design notes.
COMPARE_BENCHES ?= tran rf stab esd package
COMPARE_CORNERS ?= tt ss_hot

compare: $(foreach netlist,merged full,$(foreach bench,$(COMPARE_BENCHES),build/compare/$(netlist).$(bench).done))
	$(PYTHON) tools/compare.py build/compare $(COMPARE_BENCHES) --corners $(COMPARE_CORNERS)

# One configuration's runs of a bench at the compare corners, and their logs:
# $(1) the netlists' name, $(2) the configuration, $(3) its name in build/signoff.
define compare_runs
	@mkdir -p build/compare
	@for corner in $(COMPARE_CORNERS); do \
	  signoff sim $(2) $* --corner $$corner >build/compare/$(1).$*.$$corner.out 2>&1 \
	    || { echo "compare: $* failed at $$corner on the $(1) netlists"; exit 1; }; \
	  folder=build/signoff/$(3).sim.$*/spec/$*/$$corner; \
	  logs=$$(ls $$folder/run.log $$folder/post.log $$folder/command.log 2>/dev/null); \
	  [ -n "$$logs" ] || { echo "compare: $* at $$corner left no log"; exit 1; }; \
	  cat $$logs >build/compare/$(1).$*.$$corner.log; \
	done
	@touch $@
endef

build/compare/merged.%.done: merged
	$(call compare_runs,merged,signoff/komet_lna.toml,komet_lna)

build/compare/full.%.done: layout
	$(call compare_runs,full,benches/compare.toml,komet_lna_full)

# ------------------------------------------------------------------------------
# Generated data
# ------------------------------------------------------------------------------
# Stored typical gain shape and G* of the trim, from the model at tt, 25 C
# and 1.80 V, whose block runs use the drawn leaves extracted.
typical: layout
	$(PYTHON) -m komet_lna.typical

# Extracted wiring between the drawn core's leaves, for the macro.
wiring: layout
	$(PYTHON) -m komet_lna.wiring

# .noise contributions of the macro at tt, 25 C, 1.80 V and code 5
noise:
	$(PYTHON) tools/noise_breakdown.py

# Model gain, S11 and NF against code at -40, 25 and 85 C on the sign-off
# corners' process and supply, recorded in doc/records/. signoff reports FAIL
# for a run whose one row has no limit, so its verdict is not used here, and
# tools/records.py fails unless every corner printed every code.
records: layout merged
	mkdir -p build/records
	-signoff run benches/records.toml --only spec >build/records/signoff.log 2>&1
	$(PYTHON) tools/records.py

# The generated files built again into build/rebuilt/, where sign-off holds
# them equal to the committed ones.
rebuilt: layout
	$(PYTHON) -m komet_lna.typical build/rebuilt/typical_gain.py
	$(PYTHON) -m komet_lna.wiring build/rebuilt/lna_core_wiring.sp

# Datasheet plots in doc/plots/, from runs of the macro with its drawn
# leaves extracted
plots: layout
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
