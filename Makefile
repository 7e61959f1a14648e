# ==========================================================================================
# Makefile: sizing, views and sign-off of classe_lv
# ==========================================================================================

KIT            ?= ihp-sg13g2
ALCLASS        := tclsh bin/alclass
RECORD         := design/classe_lv.design
SPEC           := design/spec.tcl
SIGNOFF_CONFIG := signoff/classe_lv.toml
BUILT          := build/design

.PHONY: all characterise step1 step2 netlist views layout signoff test clean

all: characterise step1 step2 netlist layout signoff

# ---- sizing into build/design -------------------------------------------------------------
# [[rebuilt]] holds each committed record in design/ equal to the one made here; `make views`
# renews the committed copies after a change.
characterise:
	$(ALCLASS) characterise --kit $(KIT) --record $(RECORD) --spec $(SPEC) --out $(BUILT)/device_lv_nmos.csv

$(BUILT)/device_lv_nmos.csv:
	$(MAKE) --no-print-directory characterise

step1: $(BUILT)/device_lv_nmos.csv
	$(ALCLASS) step1 --record $(RECORD) --spec $(SPEC) --device $(BUILT)/device_lv_nmos.csv --out $(BUILT)/step1.txt > /dev/null
	@echo $(BUILT)/step1.txt

$(BUILT)/step1.txt:
	$(MAKE) --no-print-directory step1

step2: $(BUILT)/step1.txt
	$(ALCLASS) step2 --kit $(KIT) --record $(RECORD) --spec $(SPEC) --device $(BUILT)/device_lv_nmos.csv \
		--step1 $(BUILT)/step1.txt --out $(BUILT)/step2.txt > /dev/null
	@echo $(BUILT)/step2.txt

# ---- views ---------------------------------------------------------------------------------
netlist:
	$(ALCLASS) netlist --kit $(KIT) --record $(RECORD) --out build/netlist/classe_lv_sw.spice

layout:
	$(ALCLASS) layout --kit $(KIT) --record $(RECORD) --out build/gds/classe_lv_sw.gds

views: netlist characterise step1 step2
	cp build/netlist/classe_lv_sw.spice netlist/classe_lv_sw.spice
	cp $(BUILT)/device_lv_nmos.csv $(BUILT)/step1.txt $(BUILT)/step2.txt design/

# ---- sign-off ------------------------------------------------------------------------------
# One whole run; only a last line SIGNOFF PASS is signed off.
signoff:
	signoff run $(SIGNOFF_CONFIG)

# A command with its wall time in whole seconds, as 'stage NAME: N s' (doc/ci-budget.md).
define timed
	@t0=$$(date +%s); $(2); rc=$$?; echo "stage $(1): $$(( $$(date +%s) - t0 )) s (exit $$rc)"; exit $$rc
endef

# The tests (last line 'N passed, N failed'), then the build and one sign-off run.
test:
	$(call timed,tests,tclsh tests/all.tcl)
	$(call timed,characterise,$(MAKE) --no-print-directory characterise)
	$(call timed,step1,$(MAKE) --no-print-directory step1)
	$(call timed,step2,$(MAKE) --no-print-directory step2)
	$(call timed,netlist,$(MAKE) --no-print-directory netlist)
	$(call timed,layout,$(MAKE) --no-print-directory layout)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
