# ==========================================================================================
# Makefile: reruns Step 2's recorded trials
# ==========================================================================================
# make -C tests/cases/step2_trials writes build/step2_trials/trials.txt at the top of the
# checkout and prints it; about 15 minutes on one core. Needs ngspice, tclsh with tcllib and
# PDK_ROOT holding ihp-sg13g2.

HERE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TOP   := $(abspath $(HERE)/../../..)
BUILD := $(TOP)/build/step2_trials

.PHONY: all clean
all:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	tclsh $(HERE)/trials.tcl > $(BUILD)/trials.txt.tmp && mv $(BUILD)/trials.txt.tmp $(BUILD)/trials.txt
	@cat $(BUILD)/trials.txt

clean:
	rm -rf $(BUILD)
