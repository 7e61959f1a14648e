# alclass method: Steps 0 to 3 and the drain supply

The tool sizes classe_lv in the steps of "A Monolithic X-band Class-E Power Amplifier" (Tayrani), section
II. Step 0 measures the switch device in the kit's models. Step 1 is the paper's closed form (section II,
Step 1), with the readings given in section 3 below. The design targets are `design/spec.tcl`, which a
test holds equal to or stricter than the locked specification. The figures of sections 1 to 3 and 6 to 7 come
from `make step2` at commit c19a400 (2026-12-22), which characterises, runs Step 1 and then Step 2. The same lines stand in design/device_lv_nmos.csv, design/step1.txt and
design/step2.txt.

## 1. Step 0: the switch finger (`alclass characterise`)

The switch is one sg13_lv_nmos of the size record's fingers (50 fingers of 5 um, L 0.13 um). Step 0
simulates that device whole at each corner of the specification and divides every figure by the finger
count, so each value of the table is per finger. A lone finger (ng = 1) would read 4.66 fF of drain
capacitance at tt and 0.36 V against 2.90 fF for a finger of the switch, because its drain diffusion is
not shared with a neighbour. Between 20 and 100 fingers the per-finger value moves by 1.4% (test
device-21, deck tests/cases/device/finger_count.sp).

The corners are those of the specification: tt at 27 C, ff at 85 C and at -40 C, ss at 85 C, each with
the kit's `cornerMOSlv.lib` section of its process. Source and bulk are at 0 V. The table holds the figures
below, each at the bias given.

| figure | bias | how it is obtained |
|---|---|---|
| cds_ac | V_gs 0, V_ds from 0 to the rating, 1.5 V, in steps of VPA/4 | small-signal, -Im(Y_dd)/omega at 2.45 GHz |
| cds_q | V_gs 0, V_ds 0 to 1.5 V | the charge over 0 to 1.5 V per volt: the trapezoid integral of cds_ac over 1.5 V |
| imax | V_gs 1.08 V and 1.2 V, V_ds 1.2 V | operating point |
| ron | V_gs 1.08 V and 1.2 V, V_ds 50 mV | V_ds over the drain current |
| cgg | V_gs 0 to 1.2 V, V_ds 0 | gate charge per volt, the trapezoid integral of the small-signal C_gg at 2.45 GHz in 0.1 V steps |
| vth | V_ds = VPA | the gate voltage where the drain current is 1% of imax at V_gs 1.2 V, V_ds 1.2 V (DC sweep in 1 mV steps) |

The C_ds points reach the drain-source rating (section 2), because the drain may swing that far, and so
no later step reads C_ds beyond the table. Until commit c19a400 they stopped at the ideal peak of the first
supply choice (3.56 x 0.36 V = 1.2816 V), while Step 2's k_pk runs reached 1.42 V. The charge per volt of
the longer range is 2.700 fF at tt against 2.754 fF over 0 to 1.2816 V (2.0% less), because C_ds falls
with V_ds. C_gg is taken with the drain at 0 V because the class-E switch turns on and
off while its drain voltage is near zero.

Per finger at tt the table gives cds_q 2.700 fF, imax 1.722 mA at V_gs 1.08 V, ron 153.3 ohm at V_gs
1.08 V, cgg 6.471 fF and vth 0.477 V. The slowest corner, ss at 85 C, gives imax 1.304 mA and ron
182.2 ohm at V_gs 1.08 V.

## 2. The first drain supply

The drain-source rating of sg13_lv is 1.5 V ("SG13G2_dev Spice model library", MOS corners, low-voltage
header). The SG13G2 Process Specification, Rev. 1.2, section 2.1, allows VGS up to 1.65 V at 125 C, and
the lower value binds. The supply is chosen 5% below the rating at the highest drain supply
(pa_scale 1.1):

    VPA = floor_10mV(1.425 V / (1.1 k_pk))

Until Step 2 measures k_pk from its own runs, k_pk is the ideal class-E value 3.56, which gives
VPA = floor_10mV(0.3639 V) = 0.36 V and a peak of 1.410 V at pa_scale 1.1.

## 3. Step 1: the closed-form network (`alclass step1`)

### 3.1 The output power target and R_opt

The ideal class-E relations give P = 0.5768 VPA^2 / R_opt. Step 1 aims at the stretch output power,
0 dBm, at the lowest drain supply (VPA x 0.9), with a 3 dB allowance for the switch, inductor and driver
losses that the ideal relations leave out. The ideal power there is therefore +3 dBm (1.995 mW), and

    R_opt = 0.5768 (0.324 V)^2 / 1.995 mW = 30.35 ohm.

The binding output power row (-3 dBm) then has a further 3 dB of margin. The class-E shunt capacitance is
C_s = 0.1836 / (omega R_opt) = 0.393 pF, and the peak switch current is 2.862 I_DC = 1.65 VPA / R_opt
(19.58 mA at 0.36 V, 21.54 mA at pa_scale 1.1).

### 3.2 Readings of the paper's Step 1

The paper prints its Step 1 expressions without every symbol defined. The tool reads them as follows and
prints the same readings at the top of design/step1.txt.

| symbol or expression | reading | reason |
|---|---|---|
| f_max = I_max/(56.5 C_ds) | f_max = I_max/(56.5 C_ds V_DD) | The printed form is short of a voltage, and the text says that f_max needs C_ds and V_ds. From the ideal relations (peak switch current 2.862 I_DC, P = 0.5768 V_DD^2/R, C_s = 0.1836/(omega R)), 2 pi 2.862 0.5768/0.1836 = 56.5. The two forms agree at V_DD = 1 V, and both are printed. |
| f_max as a rule | a feasibility check, f0 <= f_max | With C_ds and I_max per finger, f_max does not depend on the width, so it cannot size the switch. |
| V_DD in f_max | VPA at pa_scale 1.1 | The highest drain supply gives the least f_max. |
| theta (unsubscripted, in L) | theta0 = 49.05 degrees | It is the only angle defined. |
| C_ds in L and C | the whole shunt capacitance C_s = device C_ds + Csh | The network is sized for the class-E C_s, which the device's own capacitance only partly supplies. |
| omega in L and C | 2 pi f0 | The printed omega = 2 pi f_max would size the network for a frequency at which the amplifier does not run. |

Read so, the two expressions form an L-section. A shunt C across R = 50 ohm and a series L turn R into
Z_opt = (k0/(omega C_s)) e^(j theta0), with k0 = 0.28. This needs R_opt = k0 cos(theta0)/(omega C_s) < R,
and Step 1 stops with that message otherwise. The sympy check (tests/check/step1_sympy.py) shows the
transformation symbolically for every R above R_opt. Note that the paper's 0.1836 and k0 cos(theta0) =
0.18350 differ by 0.05%, so the real part of Z_opt is 30.33 ohm where R_opt is 30.35 ohm.

### 3.3 Results

Step 1 gives the network below at 2.45 GHz.

| quantity | value |
|---|---|
| R_opt | 30.35 ohm |
| C_s | 0.393 pF |
| Z_opt | 30.33 + j34.96 ohm |
| series L (L_s) | 3.857 nH |
| shunt C (Cp) | 1.046 pF |
| least f_max, at ss 85 C | 21.3 GHz, so f0 = 2.45 GHz is feasible |
| device C_ds of the record's 50 fingers at tt (cds_q) | 0.135 pF |
| Csh = C_s - C_ds, before the drain wiring | 0.258 pF |

The drain wiring of the switch cell adds 183 fF (signoff's rc extraction of classe_lv_sw), which Step 2
counts in C_s (section 6.2).

### 3.4 The switch width checks

Step 3 will choose the switch width for PAE and then hold it to two checks, which Step 1 already applies
to the record's switch (procedure `::alclass::step1::width_check`). Each check is taken at its worst
corner, with V_gs at the lowest VDD (1.08 V), which is the switch's gate drive at the worst point.

| check | bound | the record's 50 fingers |
|---|---|---|
| on-resistance | R_on <= 0.1 R_opt = 3.035 ohm | 3.644 ohm at ss 85 C: not met |
| saturation current at V_gs 1.08 V, V_ds 1.2 V | >= 1.5 x 1.65 VPA x 1.1 / R_opt = 32.31 mA | 65.2 mA at ss 85 C: met |

The peak current is taken at the highest drain supply (pa_scale 1.1), where it is largest. The record's
switch (the plan's feasibility deck) is 21% too narrow for the on-resistance check at Step 1's R_opt, so
Step 3 must widen it (61 fingers would hold the bound). The width checks refuse the first design review's
case (VPA 0.36 V, R_opt 35 ohm, 7 fingers of 5 um) on both bounds.

## 4. Measurement (`tcl/alclass/measure.tcl`)

Every figure of the specification is defined once, in alclass architecture, section 3, and computed by
tcl/alclass/measure.tcl from the files that ngspice's `wrdata` writes (with `wr_singlescale` and
`wr_vecnames`, so each column carries its vector's name). The tool's own runs and the sign-off benches'
post script (benches/post.tcl) use the same procedures. The following readings are made where the
definitions leave a choice.

| figure | reading |
|---|---|
| supply power | -mean(v i), with ngspice's branch current positive into the source's + node |
| pae_pct | a note and no figure when VPA delivers no power or VDD absorbs power |
| von_pct | the drain voltage interpolated at the instant v(G) rises through the threshold |
| slope_pct | Step 2 only: abs(dv(DRAIN)/dt) over the sample interval before that instant, over 2 pi f0 vpk_v, in percent; the switch pulls the drain down once it conducts, so the slope after turn-on is not used |
| edge_ps | every 10% crossing in cycles 31 to 40 paired with the next 90% crossing of the same sense; 10% and 90% of the window's range of v(G) |
| i_ua | the last row of an operating-point file, whose first column is not time |

A figure that the waveform cannot give (no output at f0, a supply that delivers no power, no whole gate
edge, a settling window of cycles 21 to 30 or 31 to 40 without a turn-on) is left out with a note line, and the others are still printed. Only von_pct prints a value without
a turn-on, 100, because the specification defines it so. signoff counts a figure that is missing as a
failure. The integrals use the trapezoid rule with the waveform interpolated at the window's edges, so a
sine sampled on whole periods gives its exact amplitude.

## 5. The inductor models (`models/inductor_q15.spice`)

`ind_series` is L in series with R = 2 pi 2.45 GHz L / 15, used for L_s and L_g. `ind_feed` is L in
series with R_dc = feed_rdc_frac x 2 pi 2.45 GHz L / 15, with a conductance G_p = (X/15 - R_dc) / (R_dc^2
+ X^2) across its two terminals, so that Q = 15 at 2.45 GHz for any feed_rdc_frac from 0 to 1. With G_p
across the whole inductor the DC resistance is R_dc in parallel with 1/G_p, 0.04% under R_dc at
feed_rdc_frac 0.1 and equal to it at 0 and 1. A feed_rdc_frac outside 0 to 1 makes ngspice stop with
`unknown parameter (feed_rdc_frac_must_lie_from_0_to_1)`, because G_p would turn negative and supply
power (tests/inductor.test).

## 6. Step 2: the network tuned in the time domain (`alclass step2`)

### 6.1 The deck

Step 2 of "A Monolithic X-band Class-E Power Amplifier" (Tayrani), section II, tunes the load network in
the time domain for zero switch voltage and zero slope at turn-on, with a one-ohm internal resistance in
the switch. The deck (tcl/alclass/step2.sp) holds the parts listed below.

| part | model |
|---|---|
| switch | ngspice's voltage-controlled switch, 1 ohm on, 1 Mohm off, threshold 0.5 V |
| drive | an ideal pulse, 0 to 1 V with 5 ps edges, crossing 0.5 V at the start of every cycle and high for half the period |
| shunt capacitance | the device's drain charge, the wiring (183 fF) and Csh |
| L_s | `ind_series` |
| feed | `ind_feed`, 3.9 nH (design/spec.tcl), feed_rdc_frac 1 for tuning and 0 for k_pk |
| DC block Cb | 2 pF (design/spec.tcl) |
| Cp and load | Cp across the 50 ohm load |

The run follows the pa bench's timeline (2 idle periods with the switch off, 40 carrier cycles, 4 periods
after the stop), at a 3 ps step (section 6.4). It integrates with Gear, because the trapezoid rule rang at
the switch's instant transitions and stalled the time step.

### 6.2 The shunt capacitance

C_s of Step 1 is 0.393 pF. The device's C_ds of the record's 50 fingers at tt is 0.135 pF (cds_q), and the
drain wiring of the switch cell is 183 fF: every capacitor from D to VSS (173.3 fF) and from D to G (9.5
fF) in signoff's rc extraction of classe_lv_sw as drawn at commit 4e30e53 with Step 3's Csh of 24.85 um
(`signoff run signoff/classe_lv.toml --only pex`, 2026-12-23), the latter counted because the driver
holds G at AC ground while the switch is off. Before Step 3, with the 8.9 um Csh of commit d0026d6, it
was 157 fF. The record holds this figure as drain_wiring_ff. The device
and the wiring stay under C_s, so the drain straps keep their width. Where they exceed it, Step 2 stops and
names the current rule of the straps (SG13G2 Process Specification, Rev. 1.2, section 2.15, Maximum
Current Densities: JMAXM3, 2 mA per um of Metal3 width at 105 C for 11 years) with the peak current and
the least strap width it allows (test step2-5).

The device's C_ds(V_ds) enters the deck as a charge, the integral of a least-squares quadratic through
the table's cds_ac points at V_gs 0 from 0 to 1.5 V, at each corner. The quadratic misses no point of the
committed table by more than 0.20% at tt, and a table that it misses by more than 1% is refused. A table interpolated
piecewise, and a capacitance given as C(V), both stalled ngspice's time step in trials, at the table's
kinks and at hard turn-ons.

### 6.3 The search

tcllib math::optimize Nelder-Mead varies L_s and Csh from Step 1's values (Csh less the wiring), with a
first simplex 10% from the start in each variable. Cp stays at Step 1's value and the feed inductor at
the targets'. The objective takes von, the largest drain voltage at a turn-on of cycles 31 to 40, and the
largest drain slope just before one of them:

    (von / vpk)^2 + (slope / (2 pi f0 vpk))^2

Each search stops at an objective under 2e-6 (the goal, as with both terms at 0.1%), at Nelder-Mead's own
relative tolerance of 1e-4, at its iteration limit of ten times the cap, or at the cap of 1,000
evaluations, which both tunings share. A search that stops on the tolerance or the iteration limit with
an objective over 2e-4 (each term near 1%) has stalled in a basin away from zero-voltage switching. It
starts again from its best point with a first simplex 30% wide, at most four times. A tuning whose best
objective is still over 2e-4 stops Step 2 with an error that gives von and the slope, because a drain
supply chosen from an untuned network is meaningless (tests step2-1 to step2-1d). The record names what
stopped each tuning and how often it started again. Step 2 prints a progress line on stderr every 50
evaluations, with the count of both tunings against the cap and the best objective so far.

Two conditions bind two variables. With Cp or the feed free as well, a family of networks meets both
conditions, and the search ends anywhere on it. The trials below show this. They are kept as
tests/cases/step2_trials/trials.tcl and were rerun by `make -C tests/cases/step2_trials` at commit
c19a400 (2026-12-22), and their output is tests/cases/step2_trials/trials.txt. Every trial starts from
Step 1's network at tt and VPA 0.36 V.

| trial | variables | result | Pout |
|---|---|---|---|
| 1 | L_s, Cp, Csh and the feed, cap 300 | converged on a 10.25 nH feed with Cp 0.079 pF, von 0.007% | 0.11 dBm |
| 2 | L_s and Csh, a DC-lossless 100 nH feed | converged with Csh 0.111 pF, peak 3.68 times VPA | 1.11 dBm |
| 3 | L_s, Cp and Csh, first simplex 5, 10, 20 and 30% | converged at Cp 3e-6, 5e-5, 0.372 and 0.569 pF | 2.34 to 2.67 dBm |
| committed | L_s and Csh, 3.9 nH feed | Csh 0.656 pF, peak 3.25 times VPA | 3.21 dBm |

Every search of trial 3 met both conditions (objective under 7e-6), yet Cp ended anywhere from 0 to
0.57 pF with the size of the first simplex. With Cp free, Step 2's run from the renewed device table of
commit c19a400 first stalled at an objective of 0.68 with Cp near 0, and the k_pk of that untuned network
(6.14) gave a drain supply of 0.21 V. Cp therefore stays at Step 1's value, which keeps Step 1's
impedance transformation, and the committed network gives more output power than any network of the
trials. A finite 3.9 nH feed moves the network far from Step 1's (Csh 0.656 pF against 0.101 pF), and
the free feed of trial 1 grew to 10 nH at 3.1 dB less power. The feed of 3.9 nH is the value of the
plan's gate-drive study, whose DC resistance at Q = 15 costs less than a 10 nH choke.

### 6.4 Results

The figures below are from `make step2` at commit 997c2d8 (2026-12-23), with the drain wiring of 183 fF,
as they stand in design/step2.txt. At commit c19a400, with 157 fF, a serial `make step2` and a `make
-j4 step2`, each in a clean clone, gave the same three records (doc/ci-budget.md). The efficiency is the
1 ohm switch's, with the Q = 15 inductors and feed_rdc_frac 1.

| quantity | Step 1 start | tuned at 0.36 V | tuned again at 0.35 V |
|---|---|---|---|
| L_s | 3.857 nH | 5.326 nH | 5.326 nH |
| Cp | 1.046 pF | 1.046 pF | 1.046 pF |
| Csh | 0.075 pF | 0.630 pF | 0.630 pF |
| von, in % of the peak | | 0.017 | 0.020 |
| slope at turn-on, in % of 2 pi f0 vpk | | 0.19 | 0.19 |
| peak drain voltage | | 1.170 V | 1.137 V |
| Pout | | 3.21 dBm | 2.96 dBm |
| drain efficiency | | 66.3% | 66.3% |
| evaluations | | 145 | 82 |
| restarts | | 0 | 0 |

Both tunings stopped at Nelder-Mead's tolerance, 227 evaluations together. At commit c19a400 `make
step2` took 104 s from an empty build/ on one core. The time step was checked against a 1 ps run of the final network
(test step2-20): von moves by 0.05 points of the peak, the peak by 0.02%, Pout by 0.005 dB and the
efficiency by 0.17%.

Against the network of commit 722557f (table to 1.28 V, Cp free: L_s 5.352 nH, Cp 0.914 pF, Csh 0.628
pF, 2.82 dBm at 0.35 V), the committed network holds Cp at 1.046 pF and gives 0.14 dB more output power.

## 7. The drain supply from k_pk

k_pk is the peak drain voltage from carrier start to carrier stop over the drain supply at pa_scale 1.1,
in runs of the Step 2 deck that start idle, with the feed DC-lossless (feed_rdc_frac 0), the network
tuned at Step 1's supply, and each corner's C_ds fit and capacitor factor (the kit's cap_cpara of
cornerCAP.lib: 0.9 for bcs, 1.1 for wcs, applied to Csh, Cp and Cb). The largest k_pk over the corners,
rounded up to four decimals, sets

    VPA = floor_10mV(1.425 V / (1.1 k_pk))

from the rating of section 2. Step 2 then tunes the network again at that VPA and records k_pk of the final
network. The ideal switch draws no gate power, so VDD does not enter these runs; the transistor-level pa
bench holds the peak at every VDD point (row peak_vds).

| corner | k_pk, network tuned at 0.36 V | k_pk, final network at 0.35 V |
|---|---|---|
| tt | 3.596 | 3.595 |
| ff 85 C (bcs) | 3.646 | 3.645 |
| ff -40 C (bcs) | 3.648 | 3.646 |
| ss 85 C (wcs) | 3.538 | 3.537 |

k_pk = 3.6476 at ff -40 C gives VPA = floor_10mV(0.3551 V) = 0.35 V, 10 mV under Step 1's first choice
from the ideal 3.56. The final network's peak at pa_scale 1.1 is 3.6460 x 0.385 V = 1.404 V, under the
1.425 V limit (`make step2` at commit 997c2d8). With 157 fF of drain wiring (commit c19a400) k_pk was
3.6545 and the final peak 1.407 V. With the device table taken to the rating (section 1), k_pk fell by 0.0377 from the 3.6922
of commit 722557f and the final peak from 1.420 V to 1.407 V. VPA stays at 0.35 V.

The ff corners peak higher because their capacitors are 10% smaller. In the final network's k_pk runs of
the same `make step2` the largest drain voltage falls in the start-up transient (cycle 5) at tt and both
ff corners, before the measured window, which is why k_pk is taken from carrier start; at ss 85 C it falls
in cycle 39. After the carrier stops the drain rings down below 1.015 V at every corner (read from the
runs' files under build/run/step2/peak2).

## 8. Step 3: the transistor-level block (`alclass size`)

Step 3 puts Step 2's network on the transistor, with the driver cell and its resonant gate, and tunes
it again. On the transistor Step 2's network switched late: the turn-on was 11.7 to 42.2% of the peak
at the five points below (round 1's first evaluation in design/size.txt). The committed records
(design/size.txt, and Csh and Rr in design/classe_lv.design) come from `alclass size` on the working
tree of commit 3c2d51c with tcl/alclass/size.tcl (2026-12-22), before the width sweep of section 8.2
was added, with the switch at 50 fingers. Sections 8.4 to 8.6 give that run. With the sweep the tool
picks 70 fingers, and section 8.2 gives that run and why the records keep 50.

### 8.1 The deck and the points

Step 3 runs the pa bench itself (benches/pa.sp), with classe_lv (netlist/classe_lv.spice: the driver and
switch cells, Cb and Cp as cap_cmim) and the Q = 15 inductors L_g, L_s and the feed. size.tcl puts the
kit's corner sections and the point's parameters ahead of the bench, as signoff does, and reads the
figures with measure.tcl. The bench runs at 3 ps, the step that keeps Pout, the peak and the turn-on
within 1% of a 1 ps run (doc/ci-budget.md, section "Step 3 and the pa bench").

The tuning runs at five points, all at -10 dBm with the lossy feed. The two crossings set the shunt
capacitor against the transistor, because the kit's passives and transistors move apart there.

| point | transistors | passives | VDD | VPA scale |
|---|---|---|---|---|
| tt | tt, 27 C | typ | 1.2 V | 1.0 |
| ss_hot | ss, 85 C | wcs | 1.08 V | 0.9 |
| ff_cold | ff, -40 C | bcs | 1.32 V | 1.1 |
| ss_hot_bcs | ss, 85 C | bcs | 1.08 V | 0.9 |
| ff_cold_wcs | ff, -40 C | wcs | 1.32 V | 1.1 |

### 8.2 The width

Steps 0 to 2 characterise and tune a switch of step_fingers (50 fingers of 5 um, the feasibility deck's
width). Step 3 first sweeps the switch's fingers at ss 85 C, VPA x 0.9 and -10 dBm with Step 2's network.
For each width, the driver's chain grows with the gate load (the last stage scales with switch_fingers
over step_fingers, rounded up, and the stages between follow the taper in ::alclass::driver::taper; the
run below had the class-A chain, whose inv1 to inv3 scaled), L_g resonates the new gate load with Cb, and
Csh gives up the drain charge of the added fingers (cds_q at tt, 2.7 fF a finger), so that the shunt
capacitance stays Step 2's. Each width's PAE is the lower of VDD 1.08 and 1.32 V, and the largest wins.

| fingers | PAE at 1.08 V | PAE at 1.32 V | turn-on at 1.08 V | peak switch current | inv3 NMOS | L_g |
|---|---|---|---|---|---|---|
| 40 | 24.39% | 28.66% | 27.65% | 16.24 mA | 10 | 20.45 nH |
| 50 | 26.99% | 29.94% | 26.51% | 17.24 mA | 12 | 17.19 nH |
| 60 | 28.18% | 30.19% | 25.63% | 17.80 mA | 15 | 15.01 nH |
| **70** | **28.64%** | 29.94% | 25.49% | 18.14 mA | 17 | 13.46 nH |
| 80 | 28.59% | 29.43% | 26.34% | 18.39 mA | 20 | 12.30 nH |

70 fingers win. Their checks are then printed. R_on at its worst corner (ss 85 C) is 2.603 ohm against
0.1 R_opt = 3.035 ohm. The saturation current at V_gs 1.08 V (ss 85 C) is 91.28 mA against 1.5 times
the simulated peak switch current, 1.5 x 18.14 = 27.21 mA. Both hold, where Step 1's check of the 50
fingers failed R_on (3.644 ohm). The peak switch current is read at the bench (measure.tcl, isw_pk_ma:
the feed's current less L_s's, while the drain rests), and doc/checks.md, section 10, compares it with
the transistor's own current. The sweep compares the widths on Step 2's network, before tuning, as the
plan orders the parts.

The whole of `alclass size` with the sweep (on the working tree of commit 4176a24, 2026-12-22, 38
minutes on 6 cores) then tuned the 70 fingers, with the chain of inv1 5/9, inv2 7/13 and inv3 17/13
fingers. Its rounds did not settle, and its PAE row failed at its worst point.

| round | VPA | evaluations | least margin | next VPA |
|---|---|---|---|---|
| 1 | 0.35 V | 94 (converged) | 10.2% | 0.39 V |
| 2 | 0.39 V | 100 (cap) | 15.5% | 0.40 V |
| 3 | 0.40 V | 66 (converged) | 17.6% | 0.41 V (rounds stopped at three) |

The tuning shortened Rr to 1.265 um (about 0.66 kohm), because the objective holds turn-on, drain
efficiency and output power, and a higher gate bias helps all three while the bias current it costs
counts only in PAE. At the five points the 70 fingers gave drain efficiency 46.9% and turn-on 7.84% at
worst, but PAE 29.68% at ss 85 C, 1.08 V, VPA x 0.9 (margin -1.1%), against 30.80% for the 50 fingers
of section 8.5. The records therefore keep the 50-finger design, and `make size` does not reproduce them
until the width and the gate bias are chosen with the driver's power counted (doc/misses.md).

### 8.3 The variables, the objective and the constraints

Three variables are tuned. Csh is drawn as a square cap_cmim whose side comes from its capacitance at
cap_typ. L_s is a bench parameter. The gate bias is set by the length of Rr, the rppd that feeds the
replica stack: a shorter Rr passes more current, so the stack's top, and GL with it, sits higher. Rr
starts from the record's drv_rr_start_l_um (50 um, the driver study's length), and Csh and L_s from
Step 2's final values. The result therefore does not depend on the values that Step 3 itself writes,
and `make size` reproduces them.

The objective is the least relative margin of rows turn_on, drain_eff and pout over the five points,
made as large as possible. A margin is (limit - value)/limit for a maximum and (value - limit)/limit for
a minimum, with the output power taken in mW. Three constraints hold:

- duty within 47 to 53% at the five points, read from G in the same runs;
- the peak under 1.425 V (0.95 x 1.5 V) at ff 85 C and ff -40 C, VDD 1.32 V, VPA x 1.1, 0 dBm, with a
  DC-lossless feed;
- the gate oxide under 1.5675 V (0.95 x 1.65 V) in the same two runs.

Each unit of relative excess over a constraint costs 10 in the objective. tcllib math::optimize
Nelder-Mead runs from the start with a first simplex 10% from it in each variable, and at most 100
evaluations of seven runs each. The duty constraint is read at the five points, not at the twelve corner
and VDD points of the drive bench, because those would cost twelve more runs an evaluation; signoff's
drive bench holds the twelve (row duty).

### 8.4 The drain supply

After each tuning, the pa bench runs at the peak row's 24 points (four corners, three VDD points, 0 and
-10 dBm, VPA x 1.1, DC-lossless feed). k_pk is the largest peak over VPA x 1.1, and VPA follows the
rule of section 7. The gate oxide bounds VPA as well: with k_ox, the largest gate oxide voltage over
VPA x 1.1, VPA may be at most floor_10mV(1.5675 V / (1.1 k_ox)). The lower of the two is chosen. Tuning
and supply repeat until VPA stops changing, at most three rounds.

| round | VPA | evaluations | least margin | k_pk | k_ox | next VPA |
|---|---|---|---|---|---|---|
| 1 | 0.35 V | 97 (converged) | 4.18% (drain_eff at ss_hot_bcs) | 3.2526 | 3.7473 | 0.38 V (gate oxide binds) |
| 2 | 0.38 V | 100 (cap) | 9.15% | 3.1591 | 3.2874 | 0.41 V (peak binds) |
| 3 | 0.41 V | 55 (converged) | 9.58% | 3.1345 | 3.2289 | 0.41 V |

The transistor-level k_pk (3.13 to 3.25) lies under Step 2's 3.6545, so VPA rises from 0.35 to 0.41 V, as
the review's scratch block had shown (finding S3). In round 2 the tuning shortened Rr from 48.5 to
15.4 um. The gate then sits higher, the gate oxide falls, and the peak binds VPA from then on.

| figure | start | chosen |
|---|---|---|
| Csh | 0.656 pF | 0.930 pF (24.85 um square) |
| L_s | 5.326 nH | 6.873 nH |
| Rr | 50 um | 15.585 um (8.0 kohm) |
| VPA | 0.35 V | 0.41 V |

The five points' turn-on before round 1 and after round 3 is listed below.

| point | before | after | duty after |
|---|---|---|---|
| tt | 23.57% | 2.31% | 50.01% |
| ss_hot | 26.51% | 9.03% | 50.69% |
| ff_cold | 24.50% | 1.06% | 50.03% |
| ss_hot_bcs | 42.21% | 7.67% | 52.39% |
| ff_cold_wcs | 11.66% | 4.17% | 49.30% |

### 8.5 Margins

Every binding row of the pa bench is then run at the five points, at -10 dBm with the lossy feed
(efficiency, power, turn-on and settling rows) and at 0 dBm with a DC-lossless feed (peak, input, full
drive and gate oxide rows). design/size.txt gives each row's worst point and its margin. Every row holds
at its worst point on the schematic.

| row | worst point | value | limit | margin |
|---|---|---|---|---|
| drain_eff | ss_hot_bcs | 43.83% | 40% min | 9.6% |
| pae | ss_hot | 30.80% | 30% min | 2.7% |
| pout | ss_hot | -1.665 dBm | -3 dBm min | 36.0% |
| turn_on | ss_hot | 9.03% | 10% max | 9.7% |
| settled | ss_hot | 0.024 dB | 0.1 dB max | 75.7% |
| settled_turn_on | ss_hot | 0.58 points | 1.0 max | 41.6% |
| peak_vds | ff_cold, 0 dBm | 1.407 V | 1.5 V max | 6.2% |
| input_vgs | ff_cold_wcs, 0 dBm | 1.447 V | 1.5 V max | 3.5% |
| turn_on_full_drive | ss_hot, 0 dBm | 8.81% | 10% max | 11.9% |
| gate_oxide | ff_cold_wcs, 0 dBm | 1.443 V | 1.65 V max | 12.5% |

The worst-point PAE margin is 2.7%, under the 10% that the plan asks of it before layout. The five points
do not include the PAE row's own worst point of the review (ff 85 C, VDD 1.32 V, VPA x 0.9), where the
driver draws most (doc/driver.md, section 4). The driver's VDD power is the lever, and the design is to
change there; doc/misses.md lists it.

### 8.6 Time

`make size` took 38.5 minutes on 6 cores for the committed records (three rounds of 97, 100 and 55
evaluations) and 38 minutes for the run with the sweep, against the plan's 8 minutes on 2 cores for
Steps 0 to 3, so CI does not run it. CI builds the benches' parameters from the committed
design/size.txt, and test size-23 holds the record's Csh and Rr equal to it.
