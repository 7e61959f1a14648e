# ==========================================================================================
# Makefile: reruns the driver's first study points
# ==========================================================================================
# make -C tests/cases/driver_study writes build/driver_study/results.txt at the top of the
# checkout and prints it; eleven ngspice runs in parallel, about a minute on 8 cores.

HERE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TOP   := $(abspath $(HERE)/../../..)
BUILD := $(TOP)/build/driver_study

.PHONY: all clean
all:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	tclsh $(HERE)/study.tcl > $(BUILD)/results.txt.tmp && mv $(BUILD)/results.txt.tmp $(BUILD)/results.txt
	@cat $(BUILD)/results.txt

clean:
	rm -rf $(BUILD)
