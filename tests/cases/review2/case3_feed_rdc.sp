* case3_feed_rdc.sp: review 2, case 3. The feed inductor's DC resistance in steady state.
* Ideal 2.45 GHz drive at G (0 to 1.2 V, 50 % duty at the half points, 20 ps edges) from t = 0,
* 40 cycles, figures over the last 10: mean(v(D))/VPA, peak v(D), k_pk = max v(D)/VPA.
* Feed L_f = 10 nH from VPA to D, as the network L1 (lfl) in series with R1 (lfrs), and R2 (lfrp)
* across L1 only:
*   feed = 0: the Q = 15 model, L1 = 10 nH, R1 = 2*pi*2.45e9*10n/15 = 10.26 ohm (at DC too), no R2;
*   feed = 1: 1 ohm at DC and the same impedance as feed 0 at 2.45 GHz (10.26 + j153.9 ohm,
*             Q = 15): R1 = 1 ohm; L1 || R2 = Z - R1 = a + jb, so R2 = (a^2+b^2)/a and
*             w*L1 = (a^2+b^2)/b (about 2.57 kohm and 10.04 nH; the deck prints them).
* Rest of the stand-in network (not a design): series L_s = 3.84 nH (Q = 15 model) D to LX;
* Cb = 5 pF LX to OUT; Cp = 1.06 pF OUT to ground; R_L = 50 ohm.
* Switch: netlist/classe_lv_sw.spice (sg13_lv_nmos w=250u l=0.13u ng=50 + Csh 0.120 pF), tt.
* Maximum time step 1 ps. Knobs (the Makefile rewrites them per run): feed = 0 or 1; vpa.
* Run in build/review2/RUN/ with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b deck.sp

.param feed=0
.param vpa=0.36
.param vdd=1.2 f0=2.45e9 trf=20p ncyc=40 nmeas=10 lf=10n ls=3.84n rdc1=1
.param w0={6.283185307*f0}
.param zre={w0*lf/15} zim={w0*lf}
.param za={zre-rdc1}
.param lfl={feed==0 ? lf : (za*za+zim*zim)/zim/w0}
.param lfrs={feed==0 ? zre : rdc1}
.param lfrp={feed==0 ? 1e15 : (za*za+zim*zim)/za}
.csparam feedv={feed}
.csparam vpav={vpa}
.csparam lflv={lfl}
.csparam lfrsv={lfrs}
.csparam lfrpv={lfrp}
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
* feed: L1 || R2, then R1
LF1 VPA FM {lfl}
RF2 VPA FM {lfrp}
RF1 FM D {lfrs}
XSW D G 0 classe_lv_sw
XLS D LX ind_q15 lval={ls}
CB LX OUT 5p
CP OUT 0 1.06p
RL OUT 0 50

.control
set num_threads=1
save v(D) v(OUT) v(VPA) i(VPA)
tran 1p $&tstopv 0 1p
let npts = length(time)
echo "timepoints = $&npts"
let t1 = tmeasv
let t2 = tstopv
meas tran vdavg avg v(D) from=$&t1 to=$&t2
meas tran vdpk max v(D) from=$&t1 to=$&t2
meas tran ipa_avg avg i(VPA) from=$&t1 to=$&t2
let vo2 = v(OUT)*v(OUT)
meas tran vo2avg avg vo2 from=$&t1 to=$&t2
let ipa_ma = -ipa_avg*1000
let vd_mean_over_vpa = vdavg/vpav
let k_pk = vdpk/vpav
let vdpk_v = vdpk
let feed_dc_drop_mv = (vpav - vdavg)*1000
let pout_mw = vo2avg/50*1000
let pdc_mw = -ipa_avg*vpav*1000
let eff_pct = 100*pout_mw/pdc_mw
let lfl_nh = lflv*1e9
echo "feed = $&feedv"
echo "vpa_v = $&vpav"
echo "feed_l1_nh = $&lfl_nh"
echo "feed_r1_ohm = $&lfrsv"
echo "feed_r2_ohm = $&lfrpv"
echo "ipa_ma = $&ipa_ma"
echo "feed_dc_drop_mv = $&feed_dc_drop_mv"
echo "vd_mean_over_vpa = $&vd_mean_over_vpa"
echo "vdpk_v = $&vdpk_v"
echo "k_pk = $&k_pk"
echo "pout_mw = $&pout_mw"
echo "pdc_mw = $&pdc_mw"
echo "eff_pct = $&eff_pct"
.endc

.end
