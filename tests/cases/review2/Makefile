# tests/cases/review2/Makefile: reruns the design review 2 case decks and prints their figures.
#
#   make -C tests/cases/review2          reruns every deck into build/review2/ and prints the figures
#   make -C tests/cases/review2 clean    removes build/review2/
#
# Each run gets its own folder build/review2/RUN/ at the top of the checkout, with the kit's
# .spiceinit copied beside the deck (deck.sp, with its knob lines rewritten by sed). The decks
# include ../../../netlist/classe_lv_sw.spice from there. Runs go one at a time, one thread each.
# Needs ngspice and PDK_ROOT holding ihp-sg13g2; PDK=ihp-sg13g2 is set for every run.

HERE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TOP   := $(abspath $(HERE)/../../..)
BUILD := $(TOP)/build/review2
SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
SUMMARY := $(BUILD)/results.txt

C1 := c1_lf10n c1_lf3n
C2 := c2_high_lf10n c2_low_lf10n c2_high_lf3n c2_low_lf3n
C3 := c3_q15_vpa0.36 c3_rdc1_vpa0.36 c3_q15_vpa0.396 c3_rdc1_vpa0.396
C5 := c5_csw c5_given c5_r45 c5_r30cs c5_r30cs_cb c5_r45_cb
RUNS := $(C1) $(C2) $(C3) $(C5)

.NOTPARALLEL:
.PHONY: all clean check-env FORCE
all: $(SUMMARY)
	@cat $(SUMMARY)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$(SPICEINIT)" || { echo "no ihp-sg13g2 .spiceinit under PDK_ROOT"; exit 1; }
	@command -v ngspice > /dev/null || { echo "ngspice not found"; exit 1; }

# run(name, deck, sed script): one ngspice run in build/review2/name/; result.txt gets the
# deck's "name = value" lines; fails unless ngspice ends cleanly and printed some figures.
define run
	@rm -rf $(BUILD)/$(1) && mkdir -p $(BUILD)/$(1)
	@cp "$(SPICEINIT)" $(BUILD)/$(1)/.spiceinit
	@sed $(3) $(HERE)/$(2) > $(BUILD)/$(1)/deck.sp
	@echo "ngspice: $(1) ($(2))"
	@cd $(BUILD)/$(1) && { PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > ngspice.log 2>&1; rc=$$?; } ; \
	  if [ $$rc -ne 0 ]; then echo "ngspice failed (rc=$$rc), see $(BUILD)/$(1)/ngspice.log"; exit 1; fi ; \
	  if grep -qiE '^(error|.*fatal)' ngspice.log; then echo "errors in $(BUILD)/$(1)/ngspice.log"; exit 1; fi ; \
	  grep -E '^[a-z][a-z0-9_.]* = [-+0-9.eE]+$$' ngspice.log > result.txt ; \
	  test -s result.txt || { echo "no figures in $(BUILD)/$(1)/ngspice.log"; exit 1; }
endef

# getval(file, name): the value of a "name = value" line
getval = $$(sed -n 's/^$(2) = //p' $(1))

# case 1: DC operating point, G held at 1.2 V
$(BUILD)/c1_lf10n/result.txt: check-env FORCE
	$(call run,c1_lf10n,case1_idle_high.sp,-e 's/^\.param lf=.*/.param lf=10n/')
$(BUILD)/c1_lf3n/result.txt: check-env FORCE
	$(call run,c1_lf3n,case1_idle_high.sp,-e 's/^\.param lf=.*/.param lf=3n/')

# case 2: carrier start after 5 ns of idle high or idle low
$(BUILD)/c2_high_lf10n/result.txt: check-env FORCE
	$(call run,c2_high_lf10n,case2_start.sp,-e 's/^\.param gidle=.*/.param gidle=1.2/' -e 's/^\.param lf=.*/.param lf=10n/')
$(BUILD)/c2_low_lf10n/result.txt: check-env FORCE
	$(call run,c2_low_lf10n,case2_start.sp,-e 's/^\.param gidle=.*/.param gidle=0/' -e 's/^\.param lf=.*/.param lf=10n/')
$(BUILD)/c2_high_lf3n/result.txt: check-env FORCE
	$(call run,c2_high_lf3n,case2_start.sp,-e 's/^\.param gidle=.*/.param gidle=1.2/' -e 's/^\.param lf=.*/.param lf=3n/')
$(BUILD)/c2_low_lf3n/result.txt: check-env FORCE
	$(call run,c2_low_lf3n,case2_start.sp,-e 's/^\.param gidle=.*/.param gidle=0/' -e 's/^\.param lf=.*/.param lf=3n/')

# case 3: feed DC resistance (feed 0: Q = 15 model, 10.26 ohm at DC; feed 1: 1 ohm at DC)
$(BUILD)/c3_q15_vpa%/result.txt: check-env FORCE
	$(call run,c3_q15_vpa$*,case3_feed_rdc.sp,-e 's/^\.param feed=.*/.param feed=0/' -e 's/^\.param vpa=.*/.param vpa=$*/')
$(BUILD)/c3_rdc1_vpa%/result.txt: check-env FORCE
	$(call run,c3_rdc1_vpa$*,case3_feed_rdc.sp,-e 's/^\.param feed=.*/.param feed=1/' -e 's/^\.param vpa=.*/.param vpa=$*/')

# case 5: harmonics; the cell's drain C first, for the ideal capacitor that tops C_s up to the
# R_opt = 30 ohm value 0.1836/(2 pi 2.45e9 30) = 0.3976 pF (none is added for 45 ohm: the cell
# alone has the 0.265 pF that R_opt = 45 ohm asks for)
$(BUILD)/c5_csw/result.txt: check-env FORCE
	$(call run,c5_csw,case5_csw.sp,-e '')
$(BUILD)/c5_given/result.txt: check-env FORCE
	$(call run,c5_given,case5_harmonics.sp,-e 's/^\.param ropt=.*/.param ropt=0/')
$(BUILD)/c5_r45/result.txt: check-env FORCE
	$(call run,c5_r45,case5_harmonics.sp,-e 's/^\.param ropt=.*/.param ropt=45/')
$(BUILD)/c5_r45_cb/result.txt: check-env FORCE
	$(call run,c5_r45_cb,case5_harmonics.sp,-e 's/^\.param ropt=.*/.param ropt=45/' -e 's/^\.param cbcomp=.*/.param cbcomp=1/')
CADD30 = $$(awk -v c=$(call getval,$(BUILD)/c5_csw/result.txt,csw_pf_at_0.36) 'BEGIN {x = 0.1836/(6.283185307*2.45e9*30)*1e12 - c; if (x < 0) x = 0; printf "%.4fp", x}')
$(BUILD)/c5_r30cs/result.txt: $(BUILD)/c5_csw/result.txt check-env FORCE
	$(call run,c5_r30cs,case5_harmonics.sp,-e 's/^\.param ropt=.*/.param ropt=30/' -e "s/^\.param cadd=.*/.param cadd=$(CADD30)/")
$(BUILD)/c5_r30cs_cb/result.txt: $(BUILD)/c5_csw/result.txt check-env FORCE
	$(call run,c5_r30cs_cb,case5_harmonics.sp,-e 's/^\.param ropt=.*/.param ropt=30/' -e "s/^\.param cadd=.*/.param cadd=$(CADD30)/" -e 's/^\.param cbcomp=.*/.param cbcomp=1/')

# the summary: every run's figures, then the comparisons the cases ask for
$(SUMMARY): $(foreach r,$(RUNS),$(BUILD)/$(r)/result.txt)
	@{ echo "# results.txt: GENERATED by tests/cases/review2/Makefile (make -C tests/cases/review2); do not edit."; \
	  echo "# $$(date -u +%Y-%m-%d), $$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9.]*' | head -1), tt corner, max step 1 ps"; \
	  for r in $(RUNS); do echo "[$$r]"; cat $(BUILD)/$$r/result.txt; done; \
	  echo "[comparisons]"; \
	  for l in 10n 3n; do \
	    i=$(call getval,$(BUILD)/c1_lf$$l/result.txt,idle_ipa_ma); \
	    t=$(call getval,$(BUILD)/c2_low_lf$$l/result.txt,tx_ipa_ma); \
	    awk -v l=$$l -v i=$$i -v t=$$t 'BEGIN {printf "case1_lf%s_idle_over_tx_current = %.3f\n", l, i/t}'; \
	  done; \
	  for r in $(C2); do f=$(BUILD)/$$r/result.txt; \
	    awk -v r=$$r -v s=$(call getval,$$f,vdpk_start_v) -v q=$(call getval,$$f,vdpk_last10_v) \
	      'BEGIN {printf "%s_start_exceeds_1v5 = %s\n", r, (s > 1.5 ? "yes" : "no"); printf "%s_steady_exceeds_1v5 = %s\n", r, (q > 1.5 ? "yes" : "no")}'; \
	  done; \
	  for r in $(C3); do f=$(BUILD)/$$r/result.txt; \
	    awk -v r=$$r -v q=$(call getval,$$f,vdpk_v) 'BEGIN {printf "%s_peak_exceeds_1v5 = %s\n", r, (q > 1.5 ? "yes" : "no")}'; \
	  done; \
	} > $@.tmp && mv $@.tmp $@

clean:
	rm -rf $(BUILD)

FORCE:
