* case5_harmonics.sp: review 2, case 5. Power at harmonics in Pout = mean(v(OUT)^2)/R_L.
* Ideal 2.45 GHz drive at G (0 to 1.2 V, 50 % duty at the half points, 20 ps edges) from t = 0,
* 40 cycles; over the last 10 cycles: Pout_total = mean(v(OUT)^2)/50; one-bin DFTs of v(OUT)
* at f0 and 2 f0 (and 3 f0), V(n f0) as peak amplitudes; Pout_f0 = |V(f0)|^2/(2*50);
* h2 = 20 log10(|V(2f0)|/|V(f0)|); share of Pout_total not at f0 = 1 - Pout_f0/Pout_total.
* Stand-in network (not a design): VPA = 0.36 V; feed L_f = 10 nH VPA to D; series L_s D to LX;
* Cb = 5 pF LX to OUT; shunt Cp OUT to ground; R_L = 50 ohm; every inductor L in series with
* R = 2*pi*2.45e9*L/15 (Q = 15 at 2.45 GHz). Extra ideal capacitor cadd from D to ground.
*   ropt = 0:  the common network as given, Cp = 1.06 pF, L_s = 3.84 nH (R_opt about 30 ohm);
*   ropt = R:  L-section from 50 ohm to Z = 0.28015/(w C_s) at +49.05 deg, C_s = 0.1836/(w R):
*              Cp = sqrt(50/R - 1)/(w 50), w L_s = |Z| sin(49.05 deg) + 50 q/(1 + q^2),
*              q = sqrt(50/R - 1). Cb is left out of the L_s reactance, as in the given network
*              (the formula gives 1.061 pF and 3.837 nH for R = 30 ohm).
*   cbcomp = 1: L_s also cancels Cb at f0 (adds 1/(w^2 Cb), 0.844 nH for 5 pF); 0: it does not.
* Switch: netlist/classe_lv_sw.spice (sg13_lv_nmos w=250u l=0.13u ng=50 + Csh 0.120 pF), tt.
* Maximum time step 1 ps. Knobs (the Makefile rewrites them per run): ropt; cadd; cbcomp.
* Run in build/review2/RUN/ with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b deck.sp

.param ropt=0
.param cadd=0
.param cbcomp=0
.param vdd=1.2 vpa=0.36 f0=2.45e9 trf=20p ncyc=40 nmeas=10 lf=10n rl=50 cb=5p
.param w0={6.283185307*f0}
.param rr={ropt==0 ? 30 : ropt}
.param qq={sqrt(rl/rr-1)}
.param cp_calc={qq/(w0*rl)}
.param ls_calc={(0.28015*rr/0.1836*sin(49.05*3.14159265/180) + rl*qq/(1+qq*qq))/w0}
.param cs_target={0.1836/(w0*rr)}
.param cpv={ropt==0 ? 1.06p : cp_calc}
.param lsv={(ropt==0 ? 3.84n : ls_calc) + cbcomp/(w0*w0*cb)}
.csparam roptv={ropt}
.csparam caddv={cadd}
.csparam cbcompv={cbcomp}
.csparam cpvv={cpv}
.csparam lsvv={lsv}
.csparam cstv={cs_target}
.csparam tstopv={ncyc/f0}
.csparam tmeasv={(ncyc-nmeas)/f0}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../../netlist/classe_lv_sw.spice

* inductor with Q = 15 at 2.45 GHz: series R = 2*pi*2.45e9*L/15
.subckt ind_q15 a b lval=1n
L1 a m {lval}
R1 m b {6.283185307*2.45e9*lval/15}
.ends ind_q15

VPA VPA 0 {vpa}
VG G 0 pulse(0 {vdd} 0 {trf} {trf} {0.5/f0-trf} {1/f0})
XLF VPA D ind_q15 lval={lf}
XSW D G 0 classe_lv_sw
CADD D 0 {cadd+1e-21}
XLS D LX ind_q15 lval={lsv}
CB LX OUT {cb}
CP OUT 0 {cpv}
RL OUT 0 {rl}

.control
set num_threads=1
save v(D) v(OUT) i(VPA)
tran 1p $&tstopv 0 1p
let npts = length(time)
echo "timepoints = $&npts"
let t1 = tmeasv
let t2 = tstopv
let tw = t2 - t1
let w = 2*pi*2.45e9
let vo2 = v(OUT)*v(OUT)
meas tran vo2avg avg vo2 from=$&t1 to=$&t2
meas tran vdpk max v(D) from=$&t1 to=$&t2
meas tran ipa_avg avg i(VPA) from=$&t1 to=$&t2
* one-bin DFTs over the 10 whole cycles (trapezoid integrals on the simulator's time points)
let c1 = v(OUT)*cos(w*time)
let s1 = v(OUT)*sin(w*time)
let c2 = v(OUT)*cos(2*w*time)
let s2 = v(OUT)*sin(2*w*time)
let c3 = v(OUT)*cos(3*w*time)
let s3 = v(OUT)*sin(3*w*time)
meas tran ic1 integ c1 from=$&t1 to=$&t2
meas tran is1 integ s1 from=$&t1 to=$&t2
meas tran ic2 integ c2 from=$&t1 to=$&t2
meas tran is2 integ s2 from=$&t1 to=$&t2
meas tran ic3 integ c3 from=$&t1 to=$&t2
meas tran is3 integ s3 from=$&t1 to=$&t2
let v1 = 2/tw*sqrt(ic1*ic1 + is1*is1)
let v2 = 2/tw*sqrt(ic2*ic2 + is2*is2)
let v3 = 2/tw*sqrt(ic3*ic3 + is3*is3)
let pout_total_mw = vo2avg/50*1000
let pout_f0_mw = v1*v1/(2*50)*1000
let pout_2f0_mw = v2*v2/(2*50)*1000
let pout_3f0_mw = v3*v3/(2*50)*1000
let not_f0_pct = 100*(1 - pout_f0_mw/pout_total_mw)
let pout_f123_mw = pout_f0_mw + pout_2f0_mw + pout_3f0_mw
let h2_db = 20*log10(v2/v1)
let h3_db = 20*log10(v3/v1)
let pdc_mw = -ipa_avg*0.36*1000
let eff_total_pct = 100*pout_total_mw/pdc_mw
let eff_f0_pct = 100*pout_f0_mw/pdc_mw
let cp_pf = cpvv*1e12
let ls_nh = lsvv*1e9
let cadd_pf = caddv*1e12
let cs_target_pf = cstv*1e12
let vdpk_v = vdpk
echo "ropt_ohm = $&roptv"
echo "cp_pf = $&cp_pf"
echo "ls_nh = $&ls_nh"
echo "cs_target_pf = $&cs_target_pf"
echo "cadd_pf = $&cadd_pf"
echo "cbcomp = $&cbcompv"
echo "vdpk_v = $&vdpk_v"
echo "v_f0_v = $&v1"
echo "v_2f0_v = $&v2"
echo "v_3f0_v = $&v3"
echo "pout_total_mw = $&pout_total_mw"
echo "pout_f0_mw = $&pout_f0_mw"
echo "pout_2f0_mw = $&pout_2f0_mw"
echo "pout_3f0_mw = $&pout_3f0_mw"
echo "pout_f123_mw = $&pout_f123_mw"
echo "not_f0_pct = $&not_f0_pct"
echo "h2_db = $&h2_db"
echo "h3_db = $&h3_db"
echo "pdc_mw = $&pdc_mw"
echo "eff_total_pct = $&eff_total_pct"
echo "eff_f0_pct = $&eff_f0_pct"
.endc

.end
