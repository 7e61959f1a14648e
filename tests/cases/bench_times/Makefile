# ==========================================================================================
# Makefile: bench run times on the schematic and the extracted cells
# ==========================================================================================
# Run from the project's root as `make -C tests/cases/bench_times`, after `signoff run
# signoff/classe_lv.toml --only spec` has left its folders in build/signoff/classe_lv/spec.
# Each bench's deck runs three times on the schematic cells (sch) and three times with
# classe_lv_drv and classe_lv_sw replaced by signoff's rc extraction (rc), one run at a time,
# each in its own folder under build/bench_times/BENCH/VARIANT/, pinned with taskset to the one
# core CORE. The wall times and the figures of benches/post.tcl go to build/bench_times/times.txt.
# A missing folder, a failed run or a run with no output file stops the make.
#
#   make -C tests/cases/bench_times                    every bench, then times.txt
#   make -C tests/cases/bench_times runs BENCHES=pa    the runs of some benches only
#   make -C tests/cases/bench_times clean              removes build/bench_times

HERE      := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TOP       := $(abspath $(HERE)/../../..)
BUILD     := $(TOP)/build/bench_times
SPEC      := $(TOP)/build/signoff/classe_lv/spec
CONFIG    := signoff/classe_lv.toml
HELPER    := $(HERE)/bench_times.tcl
POST      := $(TOP)/benches/post.tcl $(wildcard $(TOP)/tcl/alclass/*.tcl)
SPICEINIT  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

CORE      ?= 4
RUNS      ?= 1 2 3
BENCHES   ?= pa band quiet modes drive idle off
VARIANTS  := sch rc

# ---- schematic decks of signoff run ----------------------------------------------------------
SCH_pa    := pa/ff_hot_pa_scale_0.9_vdd_1.32
SCH_band  := band/ff_hot_pa_scale_0.9_vdd_1.32
SCH_quiet := quiet/ff_hot_carrier_edge_ps_25_feed_rdc_frac_0.0_pa_scale_1.1_vdd_1.32

# ---- schematic decks of signoff sim ----------------------------------------------------------
SIM_modes := --corner ff_hot --at vdd=1.32 --at pa_scale=1.1 --at feed_rdc_frac=0
SIM_drive := --corner ss_hot --at vdd=1.08 --at carrier_edge_ps=120
SIM_idle  := --corner ff_hot --at vdd=1.32 --at pa_scale=1.1
SIM_off   := --corner ss_hot --at vdd=1.08 --at carrier_edge_ps=25

# ---- extracted decks of signoff run ----------------------------------------------------------
RC_drive  := drive/ss_hot_carrier_edge_ps_120.0_vdd_1.08
RC_idle   := idle/ff_hot_pa_scale_1.1_vdd_1.32
RC_off    := off/ss_hot_carrier_edge_ps_25.0_vdd_1.08

# ---- extracted cells for the rest ------------------------------------------------------------
RC_CELLS  := $(SPEC)/$(RC_drive)/cells.spice

# ---- files each run writes -------------------------------------------------------------------
DAT_pa    := pa.dat
DAT_band  := band_2.30.dat band_2.375.dat band_2.45.dat band_2.525.dat band_2.60.dat
DAT_quiet := quiet.dat
DAT_modes := modes_drain.dat modes_gate.dat
DAT_drive := drive.dat
DAT_idle  := idle.dat
DAT_off   := off.dat

# ---- post.tcl settings -----------------------------------------------------------------------
POST_pa    := SIGNOFF_CORNER=ff_hot SIGNOFF_PIN_DBM=-10
POST_band  := SIGNOFF_CORNER=ff_hot
POST_quiet := SIGNOFF_CORNER=ff_hot
POST_modes := SIGNOFF_CORNER=ff_hot
POST_drive := SIGNOFF_CORNER=ss_hot
POST_idle  := SIGNOFF_CORNER=ff_hot
POST_off   := SIGNOFF_CORNER=ss_hot

# bench of a BENCH/VARIANT stem
bench = $(firstword $(subst /, ,$*))

TIMES := $(foreach b,$(BENCHES),$(foreach v,$(VARIANTS),$(BUILD)/$(b)/$(v)/times))
DECKS := $(TIMES:times=deck/run.sp)
POSTS := $(TIMES:times=post.txt)

.NOTPARALLEL:
.SECONDEXPANSION:
.PHONY: all runs clean check-env

all: $(BUILD)/times.txt
	@cat $<

runs: $(DECKS) $(TIMES) $(POSTS)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "bench_times: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(SPICEINIT)" || { echo "bench_times: no ihp-sg13g2 .spiceinit under PDK_ROOT" >&2; exit 1; }
	@for c in ngspice signoff taskset tclsh /usr/bin/time; do command -v $$c > /dev/null || \
		{ echo "bench_times: $$c not found" >&2; exit 1; }; done

# ---- missing signoff folders -----------------------------------------------------------------
$(SPEC)/%:
	@echo "bench_times: $@ is missing; run signoff run $(CONFIG) --only spec first" >&2; exit 1

# ---- deck sources ----------------------------------------------------------------------------
sch_src = $(if $(SCH_$*),$(SPEC)/$(SCH_$*)/run.sp $(SPEC)/$(SCH_$*)/cells.spice)
rc_src  = $(if $(RC_$*),$(SPEC)/$(RC_$*)/run.sp $(SPEC)/$(RC_$*)/cells.spice,$(BUILD)/$*/sch/deck/run.sp $(RC_CELLS))

# ---- kind of cells check ---------------------------------------------------------------------
# Only the extraction has bare R and C elements. The schematics instance rppd and cap_cmim.
has_rc = grep -qi '^[rc]' $(@D)/cells.spice

# ---- decks on the schematic cells ------------------------------------------------------------
# From signoff run's folder where there is one, else from one signoff sim --schematic run.
$(BUILD)/%/sch/deck/run.sp: $$(sch_src) | check-env
	rm -rf $(@D) && mkdir -p $(@D)
	@if [ -n "$(SCH_$*)" ]; then \
		cp $(SPEC)/$(SCH_$*)/cells.spice $(SPEC)/$(SCH_$*)/run.sp $(@D)/ && \
		echo build/signoff/classe_lv/spec/$(SCH_$*) > $(@D)/source; \
	elif [ -n "$(SIM_$*)" ]; then \
		echo "signoff sim $(CONFIG) $* --schematic $(SIM_$*) -j 1 --out build/bench_times/sim/$*"; \
		cd $(TOP) && taskset -c $(CORE) signoff sim $(CONFIG) $* --schematic $(SIM_$*) -j 1 \
			--out build/bench_times/sim/$* > $(@D)/sim.txt 2>&1 || \
			{ cat $(@D)/sim.txt >&2; echo "bench_times: signoff sim of $* failed" >&2; exit 1; }; \
		set -- build/bench_times/sim/$*/spec/$*/*/run.sp; \
		[ $$# -eq 1 ] && [ -f "$$1" ] || \
			{ echo "bench_times: not one run folder in build/bench_times/sim/$*/spec/$*" >&2; exit 1; }; \
		cp $$(dirname $$1)/cells.spice $$1 $(@D)/ && dirname $$1 > $(@D)/source; \
	else \
		echo "bench_times: no schematic deck is set for $*" >&2; exit 1; \
	fi
	@if $(has_rc); then echo "bench_times: $(@D)/cells.spice is not the schematic" >&2; rm $@; exit 1; fi

# ---- decks on the extracted cells ------------------------------------------------------------
# From signoff run's folder where it ran on the extraction, else the schematic deck with the
# extracted classe_lv_drv and classe_lv_sw composed into its cells.spice.
$(BUILD)/%/rc/deck/run.sp: $$(rc_src) $(HELPER) | check-env
	rm -rf $(@D) && mkdir -p $(@D)
	@if [ -n "$(RC_$*)" ]; then \
		cp $(SPEC)/$(RC_$*)/cells.spice $(SPEC)/$(RC_$*)/run.sp $(@D)/ && \
		echo build/signoff/classe_lv/spec/$(RC_$*) > $(@D)/source; \
	else \
		tclsh $(HELPER) compose $(BUILD)/$*/sch/deck/cells.spice $(RC_CELLS) > $(@D)/cells.spice && \
		cp $(BUILD)/$*/sch/deck/source $(BUILD)/$*/sch/deck/run.sp $(@D)/; \
	fi
	@if ! $(has_rc); then echo "bench_times: $(@D)/cells.spice is not extracted" >&2; rm $@; exit 1; fi

# ---- timed runs ------------------------------------------------------------------------------
# RUNS runs one after another, each in a fresh folder with the kit's .spiceinit, on core CORE.
$(BUILD)/%/times: $(BUILD)/%/deck/run.sp | check-env
	@for n in $(RUNS); do \
		d=$(@D)/run$$n; rm -rf $$d && mkdir -p $$d && \
		cp $(@D)/deck/run.sp $(@D)/deck/cells.spice $(SPICEINIT) $$d/ || exit 1; \
		echo "ngspice: $* run $$n on core $(CORE)"; \
		( cd $$d && PDK=ihp-sg13g2 taskset -c $(CORE) /usr/bin/time -f %e -o time.txt \
			ngspice -b run.sp > run.log 2>&1 ) || \
			{ echo "bench_times: $* run $$n failed, see $$d/run.log" >&2; exit 1; }; \
		if grep -q rror $$d/run.log; then echo "bench_times: errors in $$d/run.log" >&2; exit 1; fi; \
		for f in $(DAT_$(bench)); do \
			test -s $$d/$$f || { echo "bench_times: $* run $$n wrote no $$f" >&2; exit 1; }; \
		done; \
	done
	@{ echo "core $(CORE)"; for n in $(RUNS); do tail -n 1 $(@D)/run$$n/time.txt; done; } > $@.tmp
	@mv $@.tmp $@
	@echo "$*: $$(tail -n +2 $@ | tr '\n' ' ')s"

# ---- figures of the first run ----------------------------------------------------------------
$(BUILD)/%/post.txt: $(BUILD)/%/times $(POST)
	cd $(TOP) && env SIGNOFF_DIR=$(@D)/run$(firstword $(RUNS)) $(POST_$(bench)) \
		tclsh benches/post.tcl $(bench) > $@.tmp
	@mv $@.tmp $@

# ---- table -----------------------------------------------------------------------------------
$(BUILD)/times.txt: $(DECKS) $(TIMES) $(POSTS) $(HELPER)
	tclsh $(HELPER) table $(BUILD) $(BENCHES) > $@.tmp && mv $@.tmp $@

clean:
	rm -rf $(BUILD)
