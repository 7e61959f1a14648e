classe_lv modes testbench
* ==========================================================================================
* modes.sp: drain and gate impedance at the quiet bias
* ==========================================================================================

* ---- supplies and inputs ------------------------------------------------------------------
* The quiet bench's state after the carrier is lost: EN high, RFIN resting low.
vdd vdd 0 {vdd}
vpa vpa 0 {vpa_nom * pa_scale}
ven en 0 {vdd}
vrf rfin 0 0

* ---- the block and its inductors ------------------------------------------------------------
xpa rfin en vdd 0 gl g drain lx out classe_lv
xlg g gl ind_series l={l_gate}
xls drain lx ind_series l={l_series}
xfeed vpa drain ind_feed l={l_feed} rdc_frac={feed_rdc_frac}
rl out 0 50

* ---- test currents: 1 A into the drain, then into the gate ---------------------------------
idrain 0 drain dc 0 ac 1
igate 0 g dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1 to 6 GHz in 1 MHz steps, fine enough for a mode of Q 100 at 2.45 GHz (half-power width 24.5 MHz).
ac lin 5001 1g 6g
let z_drain = mag(v(drain))
wrdata modes_drain.dat z_drain
alter @idrain[acmag] = 0
alter @igate[acmag] = 1
ac lin 5001 1g 6g
let z_gate = mag(v(g))
wrdata modes_gate.dat z_gate
.endc
.end
