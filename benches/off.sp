classe_lv off-state testbench
* ==========================================================================================
* off.sp: EN low while a carrier runs 40 cycles
* ==========================================================================================

* The tag's logic-level carrier drives RFIN from 0 to VDD with 50% duty. Its ramps of
* carrier_edge_ps / 0.8 make a 10 to 90% edge of carrier_edge_ps.
.param period  = {1 / 2.45e9}
.param ramp    = {carrier_edge_ps * 1e-12 / 0.8}

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
ven en 0 0
* The carrier runs through 2 idle periods and 40 cycles while EN stays low.
vrf rfin 0 pulse(0 {vdd} 0 {ramp} {ramp} {period / 2 - ramp} {period} 42)

* ---- driver, gate inductor and switch -------------------------------------------------------
xdrv rfin en vdd 0 gl g classe_lv_drv
xlg g gl ind_series l={l_gate}
xsw drain g 0 classe_lv_sw

* ---- feed and load network --------------------------------------------------------------------
xfeed vpa drain ind_feed l={l_feed} rdc_frac={feed_rdc_frac}
xls drain lx ind_series l={l_series}
xcb lx out cap_cmim w={cb_w} l={cb_l}
xcp out 0 cap_cmim w={cp_w} l={cp_l}
rl out 0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
* 46 periods of 2.45 GHz: 2 idle, 40 with the carrier, 4 after. On the extracted cells a 4 ps step
* holds the figures within 1% of a 1 ps run at half the time of 2 ps (doc/ci-budget.md).
tran 4p 18.7755n 0 4p
set wr_singlescale
set wr_vecnames
linearize v(drain) v(g) v(out) v(rfin)
wrdata off.dat v(drain) v(g) v(out) v(rfin)
.endc
.end
