classe_lv band testbench
* ==========================================================================================
* band.sp: output power at five carrier frequencies
* ==========================================================================================

* The tag's logic-level carrier drives RFIN from 0 to VDD with 50% duty. Its ramps of
* carrier_edge_ps / 0.8 make a 10 to 90% edge of carrier_edge_ps. The carrier frequency fc_ghz is
* altered by the control block, one run each.
.param fc_ghz  = 2.45
.param period  = {1e-9 / fc_ghz}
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
