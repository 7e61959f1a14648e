# Second checks of the tool's figures

Every kind of figure that the tool reports, and that signoff does not simulate again, is compared at one
point with a second simulation or a hand calculation. Each tolerance is tight enough to catch a factor of
2, a swapped edge or a swapped sense. The tests named below run these comparisons in every `make test`, so
a change that breaks one fails CI.

## 1. Step 0, the device table

The second simulation is tests/cases/device/second_simulation.sp, run by tests/device.test at tt with the
committed record's switch (50 fingers of 5 um). It reaches each figure by an analysis other than the
tool's. The figures below are per finger, from `tclsh tests/all.tcl` on the working tree of commit
c19a400 (2026-12-22), with the table taken to the rating.

| figure | tool's analysis | second analysis | tool's value | second value | difference | bound | test |
|---|---|---|---|---|---|---|---|
| cds_q, V_ds 0 to 1.5 V | AC C(V) at 2.45 GHz, trapezoid integral | charge of a 5 ns transient ramp of the drain | 2.700 fF | 2.700 fF | 0.00% | 2% | device-14 |
| cds_ac at V_ds 0.36 V | AC at 2.45 GHz | charge of a 20 mV transient step about 0.36 V | 2.904 fF | 2.928 fF | -0.81% | 2% | device-15 |
| cgg, V_gs 0 to 1.2 V | AC C(V) at 2.45 GHz, trapezoid integral | charge of a 5 ns transient ramp of the gate | 6.471 fF | 6.470 fF | +0.01% | 2% | device-16 |
| imax at V_gs 1.08 V | operating point | DC transfer sweep in 10 mV steps | 1.722 mA | 1.7223 mA | -0.02% | 0.5% | device-17 |
| imax at V_gs 1.2 V | operating point | DC transfer sweep | 2.272 mA | 2.2721 mA | 0.00% | 0.5% | device-18 |
| ron at V_gs 1.08 V | 50 mV over the current at 50 mV | slope of a DC output sweep from 40 to 60 mV | 153.3 ohm | 164.0 ohm | -6.5% | 10% | device-19 |
| vth at V_ds 0.36 V | DC sweep in 1 mV steps, 1% of imax | operating point at the table's vth | 1% of imax: 22.721 uA | 22.716 uA | +0.02% | 5% | device-20 |

The on-resistance
from the slope runs about 7% above the chord, because the triode current bends down with V_ds, so its
bound is 10%. The threshold is checked through the current that it must give: an error of 1 mV in vth
moves the subthreshold current by about 3%.

## 2. Step 1, a hand calculation

The committed point is worked by hand below, from the targets of design/spec.tcl and the tt and ss 85 C
rows of the device table. tests/step1.test (step1-1) holds the tool's values to these four-digit figures.

| step | calculation | hand | tool (design/step1.txt) |
|---|---|---|---|
| VPA | floor_10mV(1.425 / (1.1 x 3.56)) = floor_10mV(0.36389) | 0.36 V | 0.36 V |
| target power at VPA x 0.9 | 10^((0 + 3)/10) mW | 1.9953 mW | 1.99526 mW |
| R_opt | 0.5768 x 0.324^2 / 1.9953 mW = 0.060550 / 1.9953e-3 | 30.35 ohm | 30.347 ohm |
| omega | 2 pi x 2.45 GHz | 1.53938e10 rad/s | |
| C_s | 0.1836 / (1.53938e10 x 30.347) | 0.3930 pF | 0.393017 pF |
| q | sqrt(omega C_s R / (0.28 cos 49.05) - 1) with cos 49.05 = 0.65540, that is sqrt(0.30249 / 0.18351 - 1) | 0.80521 | |
| Cp | q / (omega x 50) = 0.80521 / 7.6969e11 | 1.0462 pF | 1.04618 pF |
| L_s | 0.28 / (omega^2 C_s) x (sin 49.05 + cos 49.05 q) = 3.00658 nH x (0.75528 + 0.52774) | 3.8575 nH | 3.85738 nH |
| peak current | 2.862 / 1.734 x 0.36 / 30.347 | 19.58 mA | 19.5798 mA |
| f_max at ss 85 C | 1.304 mA / (56.5 x 2.787 fF x 0.396 V) | 20.91 GHz | 20.9121 GHz |

## 3. Step 1, a second evaluation in sympy

tests/check/step1_sympy.py recomputes every figure of design/step1.txt in sympy from the primary inputs
(the targets as alclass reads them, the device table and the size record), with the paper's constants as
exact fractions and f_max's constant derived as 2 pi 2.862 0.5768/0.1836 = 56.494 rather than the
printed 56.5. Each figure must agree within 1%, and a figure of the record that the check does not
recompute fails. The check also shows symbolically that the L-section of the paper's L and C turns any
R = R_opt (1 + q^2) into Z_opt = (k0/(omega C_s)) e^(j theta0). tests/sympy.test runs it on the committed
files and prints its output (`tclsh tests/all.tcl sympy.test` on the working tree of commit c19a400,
2026-12-22): 37 figures agree, the largest difference is 0.011% (every f_max, from 56.5 against 56.494),
and the symbolic residue is 0. The test file also holds the cases around the bound: R_opt 1.05% off fails
and 0.95% off passes.

## 4. The targets against the lock

tests/check/spec_lock.py holds design/spec.tcl to the locked limits with Python's tomllib, a reader
independent of alclass's Tcl. It makes the checks below (tests/spec.test, spec-8 to spec-14).

| what | must hold |
|---|---|
| corners | the same names, processes, temperatures, passive corners and VDD |
| corner parameters | pa_scale, carrier_edge_ps and feed_rdc_frac of every corner equal to the targets' corner_params (a pa_scale of 1.001 or 0.999 fails, spec-13b) |
| limits | each target equal to or stricter than its row of the lock |
| binding rows of the block's benches | each bound has a target |
| supply points | every VDD of the lock within the targets' range, every pa_scale among the targets' |
| rating | the least rating at most the peak_vds limit |

## 5. Measurement, a second simulation of each figure kind

The figures of tcl/alclass/measure.tcl are checked twice. tests/measure.test and tests/post.test hold
every figure to a hand value on waveforms defined in tests/cases/measure/waves.tcl (sines sampled on whole
periods and straight segments, which the trapezoid rule integrates exactly), within 1e-6 relative. The
table below compares each figure kind once more with a second simulation, on the final Step 2 network at
tt and VPA 0.35 V (`tclsh tests/all.tcl` on the working tree of commit c19a400, 2026-12-22).

| figure | alclass | second figure | alclass value | second value | bound | test |
|---|---|---|---|---|---|---|
| Pout at f0 | one-bin DFT of v(OUT) over the run's last period | ngspice `fourier` of v(OUT), first harmonic | 1.9784 mW | 1.9782 mW | 1% | step2-17 |
| drain efficiency | Pout at f0 over -mean(v(VPA) i(VPA)), cycles 31 to 40 | Pout at f0 over the losses: mean v(OUT)^2/R_L, the switch's v i and the inductors' i^2 R, by ngspice's `meas avg` | 66.28% | 66.18% | 1% | step2-18 |
| vpk_v | largest sample of the linearised file, carrier start to stop | ngspice's `meas max` of the raw waveform over the same span | 1.13736 V | 1.13741 V | 0.5% | step2-19 |

The same run shows the energy balance itself: the drain supply delivers 2.9846 mW and the load, the switch
and the inductor resistances take 2.9891 mW (0.15% apart). A factor of 2 in the supply power, a swapped
current sign or a Pout taken with its harmonics would each miss these bounds.

start_excess_v, the driver's start-up figure (doc/driver.md, section 3), has no second simulation. Tests
measure-20a to measure-20d hold it to hand values of +-0.25 and +-0.4 V, with the larger stress before
cycle 31 and inside cycles 31 to 40 in turn, so a swapped sense would change the sign.

## 6. The inductor models

tests/inductor.test runs models/inductor_q15.spice in AC and DC (ngspice, 2026-12-21, at commit 722557f)
and compares it with the formulas of doc/method.md, section 5.

| quantity | simulated | formula | bound |
|---|---|---|---|
| Q of the series inductor at 2.45 GHz, 3.86 nH and 1 nH | 15.000 | 15 | 0.5% |
| imag(Z) of the series inductor, 3.86 nH | 59.420 ohm | 59.420 ohm | 0.5% |
| Q of the 10 nH feed at feed_rdc_frac 0, 0.1 and 1 | 15.000 | 15 | 0.5% |
| DC resistance of the 10 nH feed at feed_rdc_frac 0.1 | 1.02584 ohm | 1.02625 ohm | 0.1% |
| DC resistance of the 10 nH feed at feed_rdc_frac 1 | 10.2625 ohm | 10.2625 ohm | 0.1% |

A plain L and R made 0.6% under Q = 15 fails the 0.5% comparison and one 0.4% under passes it
(inductor-6). feed_rdc_frac 1.001 and -0.001 are refused (inductor-4, inductor-5).

## 7. The Step 2 time step

The rule of doc/ci-budget.md (the largest step whose figures lie within 1% of a 1 ps run, von taken in
points of the peak) holds for the Step 2 deck at 3 ps. Test step2-20 runs the final network at both steps
in every `make test`; its output on the working tree of commit c19a400 (2026-12-22) is given below.

| step | von, % of the peak | vpk | Pout | drain efficiency |
|---|---|---|---|---|
| 3 ps | 0.015 | 1.13736 V | 2.9624 dBm | 66.28% |
| 1 ps | 0.065 | 1.13758 V | 2.9674 dBm | 66.17% |

## 8. The driver's gate network

The driver's sizing figures are checked by hand in tests/driver.test, and the gate tank's loss, on which
the driver's power budget rests, against a hand calculation from the simulated waveform.

| figure | tool | hand calculation | tool's value | hand value | test or run |
|---|---|---|---|---|---|
| L_g for C_gg alone at tt | `::alclass::driver::l_gate` | 1/(omega^2 C_gg) with omega^2 = 2.369692e20 and C_gg = 50 x 6.471 fF | 13.043 nH | 13.043 nH | driver-7 |
| L_g's share of Cb (1 pF) | the same | 1/(omega^2 1 pF) | 4.220 nH | 4.220 nH | driver-8 |
| cap_cmim of 26 x 26 um | `::alclass::driver::cmim_c` | 1.5 fF/um2 x 676 + 0.04 fF/um x 104 | 1018.160 fF | 1018.16 fF | driver-10 |
| rppd length for 20 kohm at 0.5 um | `::alclass::driver::rppd_length` | 20 kohm x 0.506 um / 260 ohm | 38.925 um | 38.925 um | driver-11 |
| replica target at tt, 4 fingers | `::alclass::driver::replica_feed` | 4 x 1% x 2.272 mA | 90.880 uA | 90.88 uA | driver-12 |

The gate tank's loss is the power into L_g (its Q = 15 series resistance) and into the damping Rd.
tests/cases/driver_study/power.tcl (at commit a1e8a46; the folder was removed with the class-A input
stage) read it from the run as the mean of v i over cycles 31 to 40, with a
0 V source in series with L_g, and by hand from the fundamental V across the two as
(V/(omega L_g))^2 R_s/2 + V^2/(2 R_d), R_s = omega L_g/15 = 17.641 ohm and R_d = 44.19 kohm (run of
section 4 of doc/driver.md, commit fef7900, 2026-12-22).

| point | V across L_g | simulated | by hand | difference |
|---|---|---|---|---|
| ss 85 C, 1.08 V | 0.7666 V | 81.19 uW | 80.68 uW | 0.6% |
| ss 85 C, 1.32 V | 0.8918 V | 108.38 uW | 109.17 uW | -0.7% |
| ff 85 C, 1.08 V | 0.7944 V | 86.56 uW | 86.63 uW | -0.1% |
| ff 85 C, 1.32 V | 0.9321 V | 119.00 uW | 119.28 uW | -0.2% |

A factor of 2 in either term, a peak taken for an RMS value or a current read with the wrong sign would
each miss these by far more than the 0.7% seen.

With GL decoupled by Cb and Cr and the tank damped by Rd of 6 um (3083 ohm at res_typ), Rd's own loss at
ff 85 C, 1.32 V, VPA x 0.9, -10 dBm was checked by hand from the largest swing of v(G) less v(GL) over
cycles 31 to 40: 0.585 V peak, so a sine loses V^2/(2 R_d) = 55.5 uW, against 64.5 uW from the mean of the
simulated (v(G) - v(GL))^2 over R_d (tests/cases/driver_study/gl_bias.txt at commit a1e8a46, run on the
working tree of commit 2cb74b4 with that driver, 2026-12-23). The waveform carries harmonics, which the 16% difference holds; a
factor of 2, or a peak-to-peak taken for the peak (a factor of 4), would fall far outside it. The
plates' capacitance of Cb (nine of 23.4 um, 7.426 pF) and Cr (four of 25 by 30 um, 4.518 pF) and the
L_g they give with the switch's C_gg and the record's 49.5 fF of wiring on G (11.67 nH; 13.40 nH without
the wiring) are held by hand in driver-15 and driver-31.

## 9. The taper and the carrier's figures

The chain's taper (`::alclass::driver::taper`) is held by hand in tests/driver.test. inv0 of 2/4
fingers and the last stage of 12/9 give F = 21/6 = 3.5, ln 3.5 / ln 3 = 1.140, so 2 steps of rho =
sqrt(3.5) = 1.871, and inv1 is 2 x 1.871 = 3.74 -> 4 and 4 x 1.871 = 7.48 -> 7 fingers (driver-17).
driver-18 puts F on either side of a power of the limit (16 and 16.5 against 4, and 16 against 3).

The pa bench's carrier figures were compared once with a hand calculation, on the schematic at ff 85 C,
VDD 1.32 V, VPA x 0.9, 120 ps edges (`signoff run signoff/classe_lv.toml --only spec` on the working
tree of commit a1e8a46 with this chain, 2026-12-23).

| figure | tool's value | hand calculation | hand value | ratio |
|---|---|---|---|---|
| Pin | 23.23 uW | C_gg VDD^2 f0, C_gg = 3 um of inv0's gates x 6.834 fF / 5 um (the device table's ff_hot C_gg per finger, the PMOS taken at the NMOS's charge per um) = 4.100 fF | 17.50 uW | 1.33 |
| cin_ff | 5.441 fF | the same C_gg | 4.100 fF | 1.33 |
| rfin_edge_ps at 120 ps | 120.0 ps | the source's ramp of 150 ps from 0 to VDD, 0.8 of it between 10 and 90% | 120 ps | 1.00 |
| rfin_edge_ps at 25 ps (DC-lossless feed) | 25.0 ps | 0.8 x 31.25 ps | 25 ps | 1.00 |

The charge into RFIN is more than C_gg VDD, because inv0's drain swings the other way while its gate
rises, so C_gd is charged through twice VDD (the Miller charge), and the table's C_gg is taken with the
drain at 0 V. The ratio must therefore lie above 1 and under 2. Pin counted on both edges would read
about 2.7 times the hand value. measure-3b puts twice the delivered charge back out of RFIN and holds Pin
at the delivered 1 mW, where a swapped sense would read 2 mW. A PULSE given carrier_edge_ps straight as
its ramp would read 96 and 20 ps.

G's peak-to-peak swing vg_pp_v is held by hand in measure-14c (1.2 V, and 1.4 V with a 1.3 V peak and a
-0.1 V dip inside cycles 31 to 40 while cycle 30 peaks at 1.6 V), and `alclass vgpp` compares it after
extraction with the schematic's at each duty point (driver-33 puts 10.1% over and under the schematic's
value in both orders).

## 10. Step 3

Two of Step 3's figures were compared with a hand calculation and with a second run on 2026-12-22, on
the working tree of commit 3c2d51c with Step 3's records.

The cap_cmim sizes come from the kit's area and edge capacitance at cap_typ (1.5 fF/um2 and 0.04 fF/um).
For Cb, 1.5 x 36.46^2 + 0.04 x 4 x 36.46 = 1994.00 + 5.83 = 1999.83 fF against Step 2's 2 pF, held by
test netlist-13. A side twice or half as long would be off by a factor of about 4.

The tuned point ss 85 C, 1.08 V, VPA x 0.9, -10 dBm was rerun with a deck written out from the printed
values: the kit's ss, wcs and 85 C sections, the committed netlists (Csh 24.85 um, Rr 15.585
um), design/classe_lv.params.spice (VPA 0.41 V, L_s 6.87314 nH) and benches/pa.sp without its title,
read by benches/post.tcl with SIGNOFF_CORNER ss_hot.

| figure | design/size.txt (margins run) | rerun from the printed values |
|---|---|---|
| pout_dbm | -1.665 | -1.66504 |
| pae_pct | 30.80 | 30.8018 |
| von_pct | 9.032 | 9.03202 |

The rerun goes through none of size.tcl's deck or parameter code. An L_s written in the wrong unit, a
VPA not applied or a swapped passive corner would each move these figures by far more than their last
digit.

The switch's peak current (isw_pk_ma, for the width's saturation check) is read at the bench: the
feed's current into the drain less L_s's current out of it, at the samples where the drain rests under
10% of its peak. At the same point, with the switch cell copied and a 0 V source put in series with its
transistor's drain, the transistor's own current peaked at 14.52 mA against 16.04 mA at the bench
(ngspice on the working tree of commit 4176a24, 2026-12-22). The bench's figure is 10.5% higher,
because the shunt capacitance still carries current while the drain settles. The check therefore errs
on the safe side, and a factor of 2 or a swapped current sign would show. Tests measure-28a to
measure-28c hold the figure to a hand value and fail a run without L_s's current or without a resting
drain.

## 11. Stability: lock_pct, vd_pp_mv and the gate-drain modes

lock_pct and vd_pp_mv are held to hand values on waveforms of tests/cases/measure/waves.tcl, sampled 20
times a period, so that each period's peak falls on a sample. The table below lists the cases.

| test | waveform | hand value | read |
|---|---|---|---|
| measure-40 | a steady 1 V sine at the drain | 0 % | 0 % |
| measure-41 | 1 V at f0 and 5 mV at 0.9 f0: the peaks of cycles 31 to 40 are 1 + 0.005 sin(2 pi (0.025 + 0.1 j)), j = 0 to 9, whose mean is 1 | 200 x 0.005 x sin(81 deg) = 0.987688 % | 0.987688 % |
| measure-42 | peaks 1.02 V in cycle 33 and 0.99 V in cycle 38 (then the other way round), the rest 1 V | 0.03 / 1.001 = 2.997003 % | 2.997003 % both |
| measure-43 | after the carrier, ringing whose amplitude falls to 0.85 of itself a period from 0.7 V | 2 x 0.7 x 0.85^31 = 9.080604 mV | 9.080604 mV |
| measure-44 | the same, growing 1 % a period | 2 x 0.7 x 1.01^40 = 2084.409 mV | 2084.409 mV |

A spread taken over the wrong cycles, a peak read as a mean or a swing halved would each miss these
values.

The quiet row's second check is an ac sweep at the quiet bias (benches/modes.sp: EN high, RFIN quiet
into 50 ohm, 1 A of ac current into the drain and then into the gate, 1 to 6 GHz in 1 MHz steps). Each
peak of abs(Z) that falls under its 1/sqrt(2) on both sides is a mode, and its Q is its frequency over
that half-power width (tcl/alclass/measure.tcl, `modes`; tests measure-50 to measure-55 hold it to
tanks of known Q). The post script prints every mode and the least damped one, the least f/Q, whose
envelope decays slowest (tests post-15 and post-15b), with its decay over the 30 periods that the quiet
bench waits before it measures (20 log10(e) pi 30 f / (f0 Q)).

At tt, VDD 1.32 V, VPA x 1.1 and a DC-lossless feed, the modes bench finds a mode at 2.268 GHz of Q 44.7
in the gate's impedance (4.9 kohm peak) and in the drain's (Q 44.4), and a drain mode of Q 1.6 at 3.93
GHz. The quiet deck that signoff writes for the same point was run on to 100 ns (245 periods), and the
gate's ringing was read over 20 periods from four starts (`make -C tests/cases/quiet_ring`, whose
ringing.py reads the frequency from the zero crossings of the gate less its one-period mean and the decay
from the swings between them; the working tree committed as 997c2d8,
2026-12-23).

| from period | frequency | decay a cycle | Q | gate's mean |
|---|---|---|---|---|
| 30 | 2.2413 GHz | 0.9583 | 73.8 | 0.5059 V |
| 60 | 2.2658 GHz | 0.9336 | 45.7 | 0.4970 V |
| 120 | 2.2666 GHz | 0.9321 | 44.7 | 0.4967 V |
| 200 | 2.2663 GHz | 0.9329 | 45.3 | 0.4967 V |
| ac sweep at the quiet bias | 2.268 GHz | | 44.7 | |

Once the gate's bias has settled (from period 60 on) the transient rings at the ac sweep's frequency
within 0.1% and its Q within 2.3%. In the quiet bench's own window the bias is still moving (0.506 V
against 0.497 V at rest), and the ringing decays more slowly (Q 74) than the ac sweep at the final bias
predicts. The mode at 2.268 GHz is the gate tank. Its decay over 30 periods is -16.9 dB, a factor of 7
only, so the quiet row holds because the lost carrier kicks this mode by a few mV (5.12 mV peak to peak
in the window at this point), not because the tank damps a large swing. doc/misses.md lists this.
