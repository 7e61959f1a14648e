* case2_start.sp: review 2, case 2. Drain overshoot when the carrier starts.
* G rests at gidle (1.2 V: idle high, or 0 V: idle low) for tidle = 5 ns, then the ideal
* 2.45 GHz drive (0 to 1.2 V, 50 % duty at the half points, 20 ps edges) for 40 cycles.
* The transient starts from the DC operating point of the idle state.
* Stand-in load network (not a design): VPA = 0.36 V; feed L_f from VPA to D; series
* L_s = 3.84 nH D to LX; Cb = 5 pF LX to OUT; Cp = 1.06 pF OUT to ground; R_L = 50 ohm.
* Every inductor: L in series with R = 2*pi*2.45e9*L/15 (Q = 15 at 2.45 GHz, same R at DC).
* Switch: netlist/classe_lv_sw.spice (sg13_lv_nmos w=250u l=0.13u ng=50 + Csh 0.120 pF), tt.
* Maximum time step 1 ps. Figures: v(D) peaks in the first 5 carrier cycles, in cycles 0-30
* (all of the start) and in the last 10 cycles (steady state); mean VPA current, last 10.
* Knobs (the Makefile rewrites them per run): gidle = 1.2 or 0; lf = 10n (plan) or 3n (review).
* Run in build/review2/RUN/ with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b deck.sp

.param gidle=1.2
.param lf=10n
.param vdd=1.2 vpa=0.36 f0=2.45e9 trf=20p tidle=5n ncyc=40 ls=3.84n
.csparam gidlev={gidle}
.csparam lfv={lf}
.csparam tstopv={tidle+ncyc/f0}
.csparam ta={tidle}
.csparam tb={tidle+5/f0}
.csparam tc={tidle+30/f0}
.csparam td={tidle+ncyc/f0}
.csparam tcl={tidle+20/f0}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../../netlist/classe_lv_sw.spice

* inductor with Q = 15 at 2.45 GHz: series R = 2*pi*2.45e9*L/15
.subckt ind_q15 a b lval=1n
L1 a m {lval}
R1 m b {6.283185307*2.45e9*lval/15}
.ends ind_q15

VPA VPA 0 {vpa}
* rests at gidle until tidle, then toggles; each level lasts half a period at the half points
VG G 0 pulse({gidle} {vdd-gidle} {tidle} {trf} {trf} {0.5/f0-trf} {1/f0})
XLF VPA D ind_q15 lval={lf}
XSW D G 0 classe_lv_sw
XLS D LX ind_q15 lval={ls}
CB LX OUT 5p
CP OUT 0 1.06p
RL OUT 0 50

.control
set num_threads=1
save v(D) v(OUT) v(G) i(VPA)
tran 1p $&tstopv 0 1p
let npts = length(time)
echo "timepoints = $&npts"
meas tran vd0 find v(D) at=$&ta
meas tran vdpk_first5 max v(D) from=$&ta to=$&tb
meas tran vdpk_start max v(D) from=$&ta to=$&tc
* the carrier cycle of that peak: where v(D) first rises through 99.9 % of it
let vnear = 0.999*vdpk_start
meas tran tpk_start when v(D)=$&vnear rise=1 from=$&ta
meas tran vdpk_c20_30 max v(D) from=$&tcl to=$&tc
meas tran vdpk_last10 max v(D) from=$&tc to=$&td
meas tran ipa_avg avg i(VPA) from=$&tc to=$&td
let vo2 = v(OUT)*v(OUT)
meas tran vo2avg avg vo2 from=$&tc to=$&td
let f0v = 2.45e9
let tx_ipa_ma = -ipa_avg*1000
let pout_mw = vo2avg/50*1000
let tx_pdc_mw = tx_ipa_ma*0.36
let pk_cycle = floor((tpk_start - ta)*f0v) + 1
let over_first5_mv = (vdpk_first5 - vdpk_last10)*1000
let over_first5_pct = 100*(vdpk_first5/vdpk_last10 - 1)
let over_start_mv = (vdpk_start - vdpk_last10)*1000
let over_start_pct = 100*(vdpk_start/vdpk_last10 - 1)
let settle_mv = (vdpk_c20_30 - vdpk_last10)*1000
echo "gidle_v = $&gidlev"
echo "lf_h = $&lfv"
echo "vd_at_start_v = $&vd0"
echo "vdpk_first5_v = $&vdpk_first5"
echo "vdpk_start_v = $&vdpk_start"
echo "vdpk_start_cycle = $&pk_cycle"
echo "vdpk_last10_v = $&vdpk_last10"
echo "over_first5_mv = $&over_first5_mv"
echo "over_first5_pct = $&over_first5_pct"
echo "over_start_mv = $&over_start_mv"
echo "over_start_pct = $&over_start_pct"
echo "settle_c20_30_vs_last10_mv = $&settle_mv"
echo "tx_ipa_ma = $&tx_ipa_ma"
echo "tx_pdc_mw = $&tx_pdc_mw"
echo "pout_mw = $&pout_mw"
.endc

.end
