# ==========================================================================================
# Makefile: the quiet bench's ringing against the modes bench
# ==========================================================================================
# Run from the project's root as `make -C tests/cases/quiet_ring`, after `make netlist`. The quiet
# deck that signoff writes at tt, 1.32 V is run again to 100 ns (245 periods), so that the gate's
# bias settles and the ringing's Q can be read against the modes bench's ac figure.

ROOT   := ../../..
OUT    := $(ROOT)/build/quiet_ring
POINT  := --corner tt --at vdd=1.32
RUN    := $(ROOT)/build/signoff/classe_lv.sim.quiet/spec/quiet/tt_carrier_edge_ps_25_feed_rdc_frac_0.0_pa_scale_1.1_vdd_1.32

.PHONY: all
all:
	cd $(ROOT) && signoff sim signoff/classe_lv.toml quiet --schematic $(POINT) > build/quiet_ring.sim.txt
	cd $(ROOT) && signoff sim signoff/classe_lv.toml modes --schematic $(POINT) --at pa_scale=1.1 \
		--at feed_rdc_frac=0 > build/quiet_ring.modes.txt
	rm -rf $(OUT) && mkdir -p $(OUT)
	cp $(RUN)/cells.spice $(OUT)/
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(OUT)/
	sed 's/^tran 3p 19.1837n 0 3p/tran 3p 100n 0 3p/' $(RUN)/run.sp > $(OUT)/run.sp
	cd $(OUT) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	python3 ringing.py $(OUT)/quiet.dat 2.45e9 30 60 120 200 | tee $(OUT)/ringing.txt
	grep '^modes' $(ROOT)/build/quiet_ring.modes.txt | tee -a $(OUT)/ringing.txt
