classe_lv quiet testbench
* ==========================================================================================
* quiet.sp: the carrier lost with EN high
* ==========================================================================================

* The tag's logic-level carrier drives RFIN from 0 to VDD with 50% duty. Its ramps of
* carrier_edge_ps / 0.8 make a 10 to 90% edge of carrier_edge_ps.
.param period  = {1 / 2.45e9}
.param ramp    = {carrier_edge_ps * 1e-12 / 0.8}
.param t_en    = {2 * period + ramp / 2 + period / 4}

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
* The carrier runs through 2 idle periods and 5 cycles and then rests low; its loss is the kick that
* any mode of the tuned gate and drain rings from. EN rises a quarter period after the third rising
* edge and stays high.
vrf rfin 0 pulse(0 {vdd} 0 {ramp} {ramp} {period / 2 - ramp} {period} 7)
ven en 0 pwl(0 0 {t_en} 0 {t_en + 20p} {vdd})

* ---- the block and its inductors ------------------------------------------------------------
xpa rfin en vdd 0 gl g drain lx out classe_lv
xlg g gl ind_series l={l_gate}
xls drain lx ind_series l={l_series}
xfeed vpa drain ind_feed l={l_feed} rdc_frac={feed_rdc_frac}
rl out 0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
* 47 periods of 2.45 GHz: 2 idle, 5 with the carrier, 40 after it stops.
tran 3p 19.1837n 0 3p
set wr_singlescale
set wr_vecnames
linearize v(drain) v(g) v(out)
wrdata quiet.dat v(drain) v(g) v(out)
.endc
.end
