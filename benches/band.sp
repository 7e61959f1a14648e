classe_lv band testbench
* ==========================================================================================
* band.sp: output power at five carrier frequencies
* ==========================================================================================

* The generator's available power is pin_dbm into 50 ohm, so its open-circuit amplitude is
* sqrt(8 R P). The carrier frequency fc_ghz is altered by the control block, one run each.
.param fc_ghz  = 2.45
.param period  = {1e-9 / fc_ghz}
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
xls drain lx ind_series l={l_series}
xfeed vpa drain ind_feed l={l_feed} rdc_frac={feed_rdc_frac}
rl out 0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 46 periods at each frequency: 2 idle, 40 with the carrier, 4 after.
foreach ghz 2.30 2.375 2.45 2.525 2.60
  alterparam fc_ghz = $ghz
  reset
  let tstop = 46e-9 / $ghz
  tran 3p $&tstop 0 3p
  linearize v(out)
  wrdata band_{$ghz}.dat v(out)
  destroy all
end
.endc
.end
