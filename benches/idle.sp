classe_lv idle testbench
* ==========================================================================================
* idle.sp: supply current with EN low and RFIN low
* ==========================================================================================

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
ven en 0 0
vrf rfin 0 0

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

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata idle.dat i(vdd) i(vpa) v(g) v(xdrv.x0)
.endc
.end
