# ==========================================================================================
# Makefile: sizing, views and sign-off of classe_lv
# ==========================================================================================

KIT            ?= ihp-sg13g2
ALCLASS        := tclsh bin/alclass
RECORD         := design/classe_lv.design
SPEC           := design/spec.tcl
SIGNOFF_CONFIG := signoff/classe_lv.toml
BUILT          := build/design

.PHONY: all characterise step1 step2 size params netlist views size-views layout signoff crossings test clean

all: characterise step1 step2 size params netlist layout signoff

# ---- sizing into build/design -------------------------------------------------------------
# [[rebuilt]] holds each committed record in design/ equal to the one made here; `make views`
# renews the committed copies after a change. Each record is a file target with its inputs, so
# `make -j` characterises once and runs the steps in order.
PKG            := tcl/alclass
COMMON         := $(RECORD) $(SPEC) bin/alclass $(addprefix $(PKG)/,spec.tcl record.tcl kit.tcl spice.tcl supply.tcl)

characterise: $(BUILT)/device_lv_nmos.csv
step1: $(BUILT)/step1.txt
step2: $(BUILT)/step2.txt

$(BUILT)/device_lv_nmos.csv: $(COMMON) $(PKG)/device.tcl
	$(ALCLASS) characterise --kit $(KIT) --record $(RECORD) --spec $(SPEC) --out $@

$(BUILT)/step1.txt: $(BUILT)/device_lv_nmos.csv $(PKG)/step1.tcl
	$(ALCLASS) step1 --record $(RECORD) --spec $(SPEC) --device $< --out $@ > /dev/null
	@echo $@

# Step 2 prints its progress on stderr every 50 evaluations; the record itself goes to the file.
$(BUILT)/step2.txt: $(BUILT)/step1.txt $(addprefix $(PKG)/,step2.tcl step2.sp measure.tcl) models/inductor_q15.spice
	$(ALCLASS) step2 --kit $(KIT) --record $(RECORD) --spec $(SPEC) --device $(BUILT)/device_lv_nmos.csv \
		--step1 $< --out $@ > /dev/null
	@echo $@

# Step 3 writes its record and the size record's tuned keys; about 38 minutes on 6 cores
# (doc/method.md, section 8.6), so CI builds the benches' parameters from the committed design/size.txt.
size: $(BUILT)/size.txt

$(BUILT)/size.txt: $(BUILT)/step2.txt $(addprefix $(PKG)/,size.tcl driver.tcl measure.tcl) benches/pa.sp
	$(ALCLASS) size --kit $(KIT) --record $(RECORD) --spec $(SPEC) --device $(BUILT)/device_lv_nmos.csv \
		--step1 $(BUILT)/step1.txt --step2 $< --out $@ --out-record $(BUILT)/classe_lv.design > /dev/null
	@echo $@

# The benches' parameters from Step 2's record, Step 3's and the driver's gate network.
params: $(BUILT)/classe_lv.params.spice

$(BUILT)/classe_lv.params.spice: $(BUILT)/step2.txt design/size.txt $(RECORD) $(PKG)/driver.tcl $(PKG)/size.tcl
	$(ALCLASS) params --record $(RECORD) --spec $(SPEC) --device $(BUILT)/device_lv_nmos.csv --step2 $< \
		--size design/size.txt --out $@

# ---- views ---------------------------------------------------------------------------------
CELLS          := classe_lv_sw classe_lv_drv
NETLISTS       := $(CELLS) classe_lv

netlist:
	$(foreach c,$(NETLISTS),$(ALCLASS) netlist --kit $(KIT) --record $(RECORD) --cell $(c) --out build/netlist/$(c).spice &&) true

layout:
	$(foreach c,$(CELLS),$(ALCLASS) layout --kit $(KIT) --record $(RECORD) --cell $(c) --out build/gds/$(c).gds &&) true

views: netlist $(BUILT)/step2.txt $(BUILT)/classe_lv.params.spice
	cp $(foreach c,$(NETLISTS),build/netlist/$(c).spice) netlist/
	cp $(BUILT)/device_lv_nmos.csv $(BUILT)/step1.txt $(BUILT)/step2.txt $(BUILT)/classe_lv.params.spice design/

# Renews the committed Step 3 records after `make size`.
size-views: $(BUILT)/size.txt
	cp $(BUILT)/size.txt $(BUILT)/classe_lv.design design/

# ---- sign-off ------------------------------------------------------------------------------
# One whole run; only a last line SIGNOFF PASS is signed off.
signoff:
	signoff run $(SIGNOFF_CONFIG)

# ---- crossings, outside CI ----------------------------------------------------------------
# The pa bench once at each crossing of the corners' ranges, on the schematic, into doc/crossings.md.
CROSSINGS      := signoff/classe_lv_crossings.toml

crossings: netlist
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) pa --schematic > build/crossings/sim.txt
	python3 signoff/crossings.py $(CROSSINGS) signoff/classe_lv.limits.toml build/crossings/sim.txt \
		"\`signoff sim $(CROSSINGS) pa --schematic\` at commit $$(git rev-parse --short HEAD), $$(date +%F)" \
		> build/crossings/crossings.md
	cp build/crossings/crossings.md doc/crossings.md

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
	$(call timed,params,$(MAKE) --no-print-directory params)
	$(call timed,netlist,$(MAKE) --no-print-directory netlist)
	$(call timed,layout,$(MAKE) --no-print-directory layout)
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build
