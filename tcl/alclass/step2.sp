alclass Step 2: class-E load network with a 1 ohm switch
* ==========================================================================================
* step2.sp: the load network with an ideal switch, idle first
* ==========================================================================================
.include @MODEL@

* ---- values --------------------------------------------------------------------------------
.param vpa       = @VPA@
.param period    = @PERIOD@
.param edge      = @EDGE@
.param l_feed    = @L_FEED@
.param rdc_frac  = @RDC_FRAC@
.param l_series  = @L_SERIES@
.param c_shunt   = @C_SHUNT@
.param c_wire    = @C_WIRE@
.param c_block   = @C_BLOCK@
.param c_par     = @C_PAR@
.param r_load    = @R_LOAD@

* ---- drain supply and feed inductor ---------------------------------------------------------
vpa vpa 0 {vpa}
xfeed vpa drain ind_feed l={l_feed} rdc_frac={rdc_frac}

* ---- switch ------------------------------------------------------------------------------------
* G crosses the switch's threshold (half its swing) at the start of every carrier cycle, after
* two idle periods, and is high for half of each period.
vg g 0 pulse(0 {2*@VT@} {2*period - edge/2} {edge} {edge} {period/2 - edge} {period} @CYCLES@)
sw drain 0 g 0 switch_1ohm
* An off resistance of 1 Gohm stalled the time step at a hard turn-on with a DC-lossless feed;
* 1 Mohm draws 2 uW at 1.4 V.
.model switch_1ohm sw vt=@VT@ vh=0 ron=@RON@ roff=1e6

* ---- drain capacitance -------------------------------------------------------------------------
* The device's drain charge, from a quadratic C_ds(V_ds) through the device table's points.
cds drain 0 Q='@CDS@'
cwire drain 0 {c_wire}
csh drain 0 {c_shunt}

* ---- load network ----------------------------------------------------------------------------
xls drain lx ind_series l={l_series}
cb lx out {c_block}
cp out 0 {c_par}
rl out 0 {r_load}

* The trapezoid rule rings at the switch's instant transitions and stalls the time step, so the
* run integrates with Gear.
.option method=gear reltol=1e-4

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
linearize v(drain) v(g) v(out) v(vpa) i(vpa)
wrdata step2.dat v(drain) v(g) v(out) v(vpa) i(vpa)
.endc
.end
