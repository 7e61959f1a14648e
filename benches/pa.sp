classe_lv pa testbench
* ==========================================================================================
* pa.sp: 40 carrier cycles from the idle state
* ==========================================================================================

* The tag's logic-level carrier drives RFIN from 0 to VDD with 50% duty. Its ramps of
* carrier_edge_ps / 0.8 make a 10 to 90% edge of carrier_edge_ps.
.param period  = {1 / 2.45e9}
.param ramp    = {carrier_edge_ps * 1e-12 / 0.8}
.param t_en    = {2 * period + ramp / 2 + period / 4}

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
* The carrier runs through 2 idle periods and 40 cycles. EN rises a quarter period after the third
* rising edge and falls when the carrier stops.
vrf rfin 0 pulse(0 {vdd} 0 {ramp} {ramp} {period / 2 - ramp} {period} 42)
ven en 0 pwl(0 0 {t_en} 0 {t_en + 20p} {vdd} {42 * period - 20p} {vdd} {42 * period} 0)

* ---- the block and its inductors ------------------------------------------------------------
xpa rfin en vdd 0 gl g drain lx out classe_lv
xlg g gl ind_series l={l_gate}
* L_s through a 0 V source, which reads its current
vls drain dls 0
xls dls lx ind_series l={l_series}
xfeed vpa drain ind_feed l={l_feed} rdc_frac={feed_rdc_frac}
rl out 0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
* 46 periods of 2.45 GHz: 2 idle, 40 with the carrier, 4 after.
tran 3p 18.7755n 0 3p
set wr_singlescale
set wr_vecnames
* RFIN and inv0's drain and gated rails for the input's gate voltage, the carrier's current for Pin
linearize v(drain) v(g) v(out) v(rfin) i(vrf) v(xpa.xdrv.x0) v(xpa.xdrv.h0) v(xpa.xdrv.f0) v(vpa) i(vpa)
+ v(vdd) i(vdd) i(vls)
wrdata pa.dat v(drain) v(g) v(out) v(rfin) i(vrf) v(xpa.xdrv.x0) v(xpa.xdrv.h0) v(xpa.xdrv.f0) v(vpa)
+ i(vpa) v(vdd) i(vdd) i(vls)
.endc
.end
