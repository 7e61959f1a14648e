* case1_idle_high.sp: review 2, case 1. Idle with the switch gate held high (no off state).
* DC operating point with G = 1.2 V: the current drawn from VPA and the drain voltage.
* Stand-in load network (not a design): VPA = 0.36 V; feed L_f from VPA to D; series
* L_s = 3.84 nH D to LX; Cb = 5 pF LX to OUT; Cp = 1.06 pF OUT to ground; R_L = 50 ohm.
* Every inductor: L in series with R = 2*pi*2.45e9*L/15 (Q = 15 at 2.45 GHz, same R at DC).
* Switch: netlist/classe_lv_sw.spice (sg13_lv_nmos w=250u l=0.13u ng=50 + Csh 0.120 pF), tt.
* Knob (the Makefile rewrites it per run): lf = 10n (plan) or 3n (the review's numbers).
* Run in build/review2/RUN/ with the kit's .spiceinit beside it: PDK=ihp-sg13g2 ngspice -b deck.sp

.param lf=10n
.param vdd=1.2 vpa=0.36 f0=2.45e9 ls=3.84n
.csparam lfv={lf}
.csparam rlfv={6.283185307*f0*lf/15}

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../../netlist/classe_lv_sw.spice

* inductor with Q = 15 at 2.45 GHz: series R = 2*pi*2.45e9*L/15
.subckt ind_q15 a b lval=1n
L1 a m {lval}
R1 m b {6.283185307*2.45e9*lval/15}
.ends ind_q15

VPA VPA 0 {vpa}
VG G 0 {vdd}
XLF VPA D ind_q15 lval={lf}
XSW D G 0 classe_lv_sw
XLS D LX ind_q15 lval={ls}
CB LX OUT 5p
CP OUT 0 1.06p
RL OUT 0 50

.control
set num_threads=1
op
let idle_ipa_ma = -i(VPA)*1000
let idle_vd_mv = v(D)*1000
let idle_pdc_mw = -i(VPA)*v(VPA)*1000
let ron_ohm = v(D)/(-i(VPA))
echo "lf_h = $&lfv"
echo "rlf_ohm = $&rlfv"
echo "idle_ipa_ma = $&idle_ipa_ma"
echo "idle_vd_mv = $&idle_vd_mv"
echo "idle_pdc_mw = $&idle_pdc_mw"
echo "ron_ohm = $&ron_ohm"
.endc

.end
