classe_lv quiet testbench
* ==========================================================================================
* quiet.sp: the carrier lost with EN high
* ==========================================================================================

* The generator's available power is pin_dbm into 50 ohm, so its open-circuit amplitude is
* sqrt(8 R P).
.param period  = {1 / 2.45e9}
.param pin     = {pin_dbm}
.param amp     = {sqrt(8 * 50 * 1e-3 * pwr(10, pin / 10))}

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
* EN rises after 2 idle periods and stays high. The carrier runs 5 cycles and stops at a zero
* crossing; the loss of it is the kick that any mode of the tuned gate and drain rings from.
ven en 0 pwl(0 0 {2 * period - 20p} 0 {2 * period} {vdd})
bsrc src 0 v = {amp} * sin(6.283185307179586 * (time - 2 * {period}) / {period})
+ * u(time - 2 * {period}) * u(7 * {period} - time)
rs src rfin 50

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
