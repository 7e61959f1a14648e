alclass driver sizing: one chain at one duty point
* ==========================================================================================
* drive.sp: driver, switch and Step 2's network, idle first
* ==========================================================================================
.lib cornerMOSlv.lib mos_@PROCESS@
.lib cornerCAP.lib cap_@CAP@
.lib cornerRES.lib res_@RES@
.temp @TEMP@
.include @MODEL@
.include @PARAMS@
.include @DRIVER@
.include @SWITCH@

* ---- values --------------------------------------------------------------------------------
* The generator's available power is pin_dbm into 50 ohm, so its open-circuit amplitude is
* sqrt(8 R P).
.param vddv      = @VDD@
.param period    = @PERIOD@
.param amp       = @AMP@

* ---- supplies and inputs ------------------------------------------------------------------
vdd vdd 0 {vddv}
vpa vpa 0 {vpa_nom}
* EN rises after 2 idle periods and falls 40 cycles later, with the carrier.
ven en 0 pwl(0 0 {2 * period - 20p} 0 {2 * period} {vddv} {42 * period - 20p} {vddv} {42 * period} 0)
bsrc src 0 v = {amp} * sin(6.283185307179586 * (time - 2 * {period}) / {period})
+ * u(time - 2 * {period}) * u(42 * {period} - time)
rs src rfin 50

* ---- driver, gate inductor and switch -------------------------------------------------------
xdrv rfin en vdd 0 gl g classe_lv_drv
xlg g gl ind_series l={l_gate}
xsw drain g 0 classe_lv_sw

* ---- feed and load network --------------------------------------------------------------------
xfeed vpa drain ind_feed l={l_feed} rdc_frac=1
xls drain lx ind_series l={l_series}
cb lx out {c_block}
cp out 0 {c_par}
rl out 0 50

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 4p 18.7755n 0 4p
set wr_singlescale
set wr_vecnames
linearize v(drain) v(g) v(out) v(vdd) i(vdd)
wrdata drive.dat v(drain) v(g) v(out) v(vdd) i(vdd)
.endc
.end
