# ==========================================================================================
# Makefile: reruns the driver's study points
# ==========================================================================================
# make -C tests/cases/driver_study writes build/driver_study/results.txt (the committed driver at
# every corner), build/driver_study/startup.txt (its start-up cycle by cycle),
# build/driver_power/power.txt (its VDD power by stage and the gate tank's loss) and
# build/driver_gain.txt (the input stages' gain at ss 85 C, 1.08 V), build/driver_wiring.txt (the
# chain's start against wiring, by size and input stage), build/driver_gl_bias.txt (GL's
# decoupling and start, and the gate bias) and build/driver_inv0_ref.txt (inv0's bias reference candidates) at the top of
# the checkout and prints them; about ten minutes on 8 cores.

HERE  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TOP   := $(abspath $(HERE)/../../..)
BUILD := $(TOP)/build/driver_study

.PHONY: all clean
all:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	tclsh $(HERE)/study.tcl > $(BUILD)/results.txt.tmp && mv $(BUILD)/results.txt.tmp $(BUILD)/results.txt
	@cat $(BUILD)/results.txt
	tclsh $(HERE)/startup.tcl > $(BUILD)/startup.txt.tmp && mv $(BUILD)/startup.txt.tmp $(BUILD)/startup.txt
	@cat $(BUILD)/startup.txt
	mkdir -p $(TOP)/build/driver_power
	tclsh $(HERE)/power.tcl > $(TOP)/build/driver_power/power.txt.tmp && mv $(TOP)/build/driver_power/power.txt.tmp $(TOP)/build/driver_power/power.txt
	@cat $(TOP)/build/driver_power/power.txt
	tclsh $(HERE)/gain.tcl > $(TOP)/build/driver_gain.txt
	@cat $(TOP)/build/driver_gain.txt
	tclsh $(HERE)/wiring.tcl > $(TOP)/build/driver_wiring.txt.tmp && mv $(TOP)/build/driver_wiring.txt.tmp $(TOP)/build/driver_wiring.txt
	@cat $(TOP)/build/driver_wiring.txt
	tclsh $(HERE)/gl_bias.tcl > $(TOP)/build/driver_gl_bias.txt.tmp && mv $(TOP)/build/driver_gl_bias.txt.tmp $(TOP)/build/driver_gl_bias.txt
	@cat $(TOP)/build/driver_gl_bias.txt
	tclsh $(HERE)/inv0_ref.tcl > $(TOP)/build/driver_inv0_ref.txt.tmp && mv $(TOP)/build/driver_inv0_ref.txt.tmp $(TOP)/build/driver_inv0_ref.txt
	@cat $(TOP)/build/driver_inv0_ref.txt

clean:
	rm -rf $(BUILD) $(TOP)/build/driver_power $(TOP)/build/driver_wiring $(TOP)/build/driver_gl \
		$(TOP)/build/driver_gl_bias $(TOP)/build/driver_gl_bias.txt $(TOP)/build/driver_inv0_ref $(TOP)/build/driver_inv0_ref.txt
