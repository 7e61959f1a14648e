classe_lv drive testbench
* ==========================================================================================
* drive.sp: gate drive over the pa timeline, idle first
* ==========================================================================================

* The generator's available power is pin_dbm into 50 ohm, so its open-circuit amplitude is
* sqrt(8 R P).
.param period  = {1 / 2.45e9}
.param pin     = {pin_dbm}
.param amp     = {sqrt(8 * 50 * 1e-3 * pwr(10, pin / 10))}

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
* EN rises after 2 idle periods and falls 40 cycles later, with the carrier.
ven en 0 pwl(0 0 {2 * period - 20p} 0 {2 * period} {vdd} {42 * period - 20p} {vdd} {42 * period} 0)
bsrc src 0 v = {amp} * sin(6.283185307179586 * (time - 2 * {period}) / {period})
+ * u(time - 2 * {period}) * u(42 * {period} - time)
rs src rfin 50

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
linearize v(drain) v(g) v(xdrv.in0) v(vdd)
wrdata drive.dat v(drain) v(g) v(xdrv.in0) v(vdd)
.endc
.end
