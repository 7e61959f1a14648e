classe_lv pa testbench
* ==========================================================================================
* pa.sp: 40 carrier cycles from the idle state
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
linearize v(drain) v(g) v(out) v(xpa.xdrv.in0) v(vpa) i(vpa) v(vdd) i(vdd) i(vls)
wrdata pa.dat v(drain) v(g) v(out) v(xpa.xdrv.in0) v(vpa) i(vpa) v(vdd) i(vdd) i(vls)
.endc
.end
