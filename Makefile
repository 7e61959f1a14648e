# alclass: the class-E transmit driver classe_lv on IHP SG13G2.
#   make        the main job: netlists and layouts from the size record, then one whole sign-off run
#   make test   the tests, the same build and the same single sign-off run (what CI calls)
# The kit is ihp-sg13g2; `make netlist KIT=nokit` is refused.

KIT ?= ihp-sg13g2
ALCLASS := tclsh bin/alclass
RECORD := design/classe_lv.design
SIGNOFF_CONFIG := signoff/classe_lv.toml

.PHONY: all netlist views layout signoff test clean

all: netlist layout signoff

# The schematic netlist in build/, which sign-off judges; [[rebuilt]] holds the committed copy in netlist/
# equal to it. `make views` renews the committed copy after the record changes.
netlist:
	$(ALCLASS) netlist --kit $(KIT) --record $(RECORD) --out build/netlist/classe_lv_sw.spice

views: netlist
	cp build/netlist/classe_lv_sw.spice netlist/classe_lv_sw.spice

layout:
	$(ALCLASS) layout --kit $(KIT) --record $(RECORD) --out build/gds/classe_lv_sw.gds

# One whole sign-off run; only a last line SIGNOFF PASS is signed off.
signoff:
	signoff run $(SIGNOFF_CONFIG)

# Runs a command and prints its wall time in whole seconds as 'stage NAME: N s' (docs/ci-budget.md).
define timed
	@t0=$$(date +%s); $(2); rc=$$?; echo "stage $(1): $$(( $$(date +%s) - t0 )) s (exit $$rc)"; exit $$rc
endef

# Unit tests first (tests/all.tcl ends with 'N passed, N failed'), then the build and one sign-off run.
test:
	$(call timed,tests,tclsh tests/all.tcl)
	$(call timed,netlist,$(MAKE) --no-print-directory netlist)
	$(call timed,layout,$(MAKE) --no-print-directory layout)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
