# Listed misses

Test cases that fail, and weaknesses found by a probe or by reasoning, kept here until mended. None of
them fails CI; each names where it shows. A mended one is removed with the change that mends it.

| what | where it shows | since |
|---|---|---|
| The band bench keeps its 50 s cap on the block's schematic (12.8 s a run), but with the driver and switch cells extracted it takes 188.9 s, 3.8 times the cap, and the pa bench 38.8 s against 10 s (`make -C tests/cases/bench_times`, 2026-12-23). | doc/ci-budget.md, section "The block's benches: schematic against the extracted cells"; tests/cases/bench_times | the switch-cell issue |
| One ngspice run of Step 2 has no bound of its own. With an off resistance of 1 Gohm a run stalled at a time step of 1e-23 s and ran for minutes; the deck now uses 1 Mohm and Gear, and 240 random networks ran clean, but a network that stalls would hold Step 2 up, because limits here are counts and ngspice offers no count of time steps. | tcl/alclass/step2.sp | the Step 2 issue |
| Step 2's objective holds the turn-on voltage and slope only, not the output power. Cp is held at Step 1's value, because with it free the search ended anywhere on a family of networks (2.34 to 2.67 dBm, Cp 0 to 0.57 pF in tests/cases/step2_trials), so the power follows from Step 1's impedance transformation; the committed network gives 2.96 dBm at 0.35 V with the ideal switch. | design/step2.txt | the Step 2 issue |
| The drain wiring (183 fF) is a figure in the size record, taken from the switch cell's extraction with Step 3's Csh (the layout of commit 4e30e53). It does not follow a change of the layout, and it is not scaled with the capacitor corner in the k_pk runs. | design/classe_lv.design | the Step 2 issue |
| The rows turn_on_full_drive, turn_on_mismatch and pae_mismatch have no limit case of their own in tests/measure.test; they use the figures and limits of turn_on and pae, which have one. | tests/measure.test | the Step 2 issue |
| Row duty holds after extraction at every point (the drive bench's cycles 31 to 40), but at ss 85 C, 1.08 V, -10 dBm the chain starts late: G swings over 0.3 V peak to peak from cycle 27 only, and of 10 mismatch samples the lowest reads 45.41% against the row's 45% (scratch runs on a copy of this working tree, doc/driver.md, section 3.1). With both cells extracted the pa bench there gives a settle of 10.0 dB between cycles 21 to 30 and 31 to 40, against row settled's 0.1 dB, and -8.4 dBm out (a scratch run of the stand-in's deck with the switch's extraction, 2026-12-23). The input stages' nodes still carry 12 to 20 fF with the input stages drawn short. | doc/driver.md, sections 3.1 and 5 | the driver issue |
| The driver's VDD power at ff 85 C, 1.32 V, VPA x 0.9, -10 dBm is 1.375 mW on its extraction with the switch's schematic and 1.462 mW with both cells extracted, against 0.8 mW; the larger inv0 and inv1 that start the chain after extraction cost 0.19 mW of it (1.183 mW with the earlier chain on the short layout). Attempts: GL decoupled (1.334 to 1.230 mW on the extraction), inv0's reference candidates (0.898 mW at best on the schematic, each breaking settled_turn_on) and a longer Rr (0.923 mW at 42 um, Step 3's variable). | doc/driver.md, sections 3.1, 4.1, 7.4 and 7.5; tests/cases/standin_drv/standin.txt | the driver issue |
| The driver's sizes are chosen by the study of doc/driver.md, section 3, and by trials on the extracted layout. `alclass chain` searches inv1 to inv3 by simulation and prints the chosen keys, but it does not write the record, and it holds inv0 and C01. Its lumped wiring allowance (14.6 fF on each input-stage node) is milder than the extraction, because it leaves out the stages' input-output couplings and the stages' own wiring. | design/classe_lv.design; doc/driver.md, section 6 | the driver issue |
| On the schematic with 4 fF added on each input-stage node, the start at ss 85 C, 1.08 V, -10 dBm switches but has not settled by cycles 21 to 30 (settle_db 0.53 dB against 0.1 dB), and with no wiring it reads 0.104 dB, just over row settled, which the pa bench will judge after extraction. | tests/cases/driver_study/results.txt (ss_108, ss_108_w4) | the driver issue |
| With Rpg folded like Rfb and Rfb1, Magic wrote one of the nine EXTBlock boxes of the MASKHINTS property into the GDS, and LVS found one rppd of six; with Rpg whole all eight are written. The cause was not found, so a later fold or resistor may lose its EXTBlock the same way (LVS would fail). | layout/driver.tcl (drv_res_fold) | the driver issue |
| With inv0's PMOS current from the mirror, a 0 dBm carrier takes IN0 to 1.453 V from VDD on the schematic (ff 85 C, 1.32 V), and to 1.457 V on the extracted cells in the drive bench (ss 85 C, 1.32 V, 0 dBm), 43 mV inside row input_vgs (1.5 V), which the pa bench will judge after extraction. | doc/driver.md, sections 3 and 3.1 | the driver issue |
| The whole run's table passes 60 minutes on 2 cores once the pa, band and quiet benches run on the cells' extraction: the spec stage alone counts 213.8 core-minutes, 107 minutes on 2 cores (2026-12-23). The project's own reduced extraction, which the plan names for this case, is not built. | doc/ci-budget.md | the driver issue |
| `alclass chain`'s own drive deck still holds Cb and Cp as ideal capacitors; the signoff benches have them as cap_cmim. | tcl/alclass/drive.sp | the benches' issue |
| Step 2 now counts 183 fF of drain wiring (157 fF before), which moved its Csh from 0.656 to 0.630 pF and its k_pk from 3.6537 to 3.6460, with VPA unchanged at 0.35 V. Step 3's records (design/size.txt, Csh 24.85 um, L_s 6.873 nH, VPA 0.41 V) were tuned from the Step 2 record before the change and were not run again. | design/step2.txt; design/size.txt | the benches' issue |
| Row settled_turn_on fails at the crossing ss -40 C (wcs), VDD 1.08 V, VPA x 0.9: the turn-on of cycles 21 to 30 differs from that of cycles 31 to 40 by 3.861 points against 1 (turn-on 6.74% in the last window). The crossing is not a corner of the lock, so signoff does not judge it. | doc/crossings.md (`make crossings`) | the benches' issue |
| The quiet row holds on the schematic (at most 5.72 mV) because the lost carrier kicks the gate tank's mode by a few mV, not because the mode is damped: at the quiet bias the gate tank rings at 2.27 GHz with a Q of about 45, which decays only 16.9 dB (a factor of 7) over the 30 periods before the window. A stronger kick would pass the row's 20 mV. | doc/checks.md, section 11; `signoff sim ... modes` | the benches' issue |
| The crossings of signoff/classe_lv_crossings.toml are tied to design/spec.tcl's crossings (whose thresholds the device table holds) by name only: a crossing that the configuration names and the targets do not fails in the post script, but a process, temperature or passive corner that differs between the two is not caught. | signoff/classe_lv_crossings.toml; design/spec.tcl | the benches' issue |
| The modes bench has no row, so `signoff run` does not run it; tests/benches.test runs it through `signoff sim` at the quiet row's 12 points on the schematic and holds only that each prints a least damped mode. | tests/benches.test | the benches' issue |
| Step 3's worst-point PAE margin is 2.7% (30.80% at ss 85 C, 1.08 V, VPA x 0.9), under the 10% that the plan asks before layout; the driver's VDD power (over its budget, doc/driver.md, section 4) is the lever, and the design is not changed yet. The five points also leave out ff 85 C, 1.32 V, VPA x 0.9. | design/size.txt; doc/method.md, section 8.5 | the Step 3 issue |
| `make size` took 38.5 minutes on 6 cores against the plan's 8 minutes on 2 cores for Steps 0 to 3, so CI does not run it and design/size.txt has no [[rebuilt]] entry; test size-23 only holds the record equal to it. | doc/method.md, section 8.6; Makefile | the Step 3 issue |
| `alclass size` with the width sweep picks 70 fingers by their PAE on Step 2's network, then tunes Rr down to 1.265 um; the 70 fingers fail PAE at ss 85 C, 1.08 V, VPA x 0.9 (29.68%) and the rounds stop at three with VPA still moving (0.40 to 0.41 V). The committed records keep the 50-finger design of the run before the sweep, so `make size` does not reproduce them. The objective leaves out PAE and the bias current that a shorter Rr costs. | doc/method.md, section 8.2 | the Step 3 issue |
| Step 3's duty constraint is read at the five points, not at the drive bench's twelve corner and VDD points, and its width sweep compares the widths on Step 2's network before tuning. | doc/method.md, sections 8.2 and 8.3 | the Step 3 issue |
| Round 2 of `make size` stopped at the evaluation cap of 100; round 3 converged at the same VPA. | design/size.txt | the Step 3 issue |
| The 4 ps step of the drive and off benches was checked against 1 ps at one point each on the extracted cells, by a run that is not a committed test. | doc/ci-budget.md | the driver issue |

No test case fails at present (`tclsh tests/all.tcl`: every test passes).
| inv0's current is not held within 30% of its value at ss 85 C, 1.08 V: the record's mirror spreads 2.35 times over the corners and VDD, and the candidates tried spread 1.91 (b_rb2), 1.49 (d2) and 1.42 times (d3), each at ff -40 C, 1.32 V, while raising settled turn-on at ss 85 C, 1.08 V to 2 to 5 points against the row's 1 point; a beta multiplier spread 2.4 to 3.0 times at its operating point. | doc/driver.md, section 7.5; tests/cases/driver_study/inv0_ref.txt | the driver issue |
| With GL decoupled, turn-on on the schematic is worse at ss 85 C, VPA x 0.9: 10.98% at 1.32 V against 10.13% before, and 10.22% at 1.08 V against 9.03%; turn_on_full_drive 11.54% against 10.46%. Rr of 42 um restores 9.78% at the first point on the pa bench, but Rr is Step 3's variable and Step 3 was not rerun with this driver. | signoff/pending (classe_lv:spec:turn_on/schematic); doc/driver.md, section 7.4; tests/cases/driver_study/gl_bias.txt | the driver issue |
| GL at ss 85 C, 1.08 V, -10 dBm is 10 mV under its value over cycles 31 to 40 at cycle 20 and still rises by 1 mV a cycle at cycle 40 (0.441 V); settled and settled_turn_on hold, but no figure of the driver holds GL's settling by itself. | doc/driver.md, section 7.4; tests/cases/driver_study/gl_bias.txt | the driver issue |
| tests/cases/driver_study/gl_study.tcl describes its labels only on a checkout of commit 6ec87d4: from the next commit the record holds Cr, Mrp and Mrn, so it refuses to run on such a record, and it keeps its own copy of the harness that bench_lib.tcl now holds. The driver study's Makefile no longer runs it, and study.tcl, startup.tcl, power.tcl and wiring.tcl print figures for the record of the day, not those of the commits that doc/driver.md names. | tests/cases/driver_study | the driver issue |
| Row settled misses on the schematic at 3 of 36 points with the larger inv0 and inv1: 0.109 dB at ss 85 C, 1.08 V, VPA x 0.9 (0.108 and 0.107 dB at x 1.0 and x 1.1) against 0.1 dB. A shorter Rpg mends it (0.024 dB at 6 um) but breaks row quiet, whose figure is not monotonic in Rpg (0.8 mV at tt, 1.32 V with 38 um, 19.5 mV with 19 um, 58.1 mV with 26 um): after the carrier stops the gate's ringing decays and then grows again with a shorter Rpg, and the loop that grows was not traced. The record's quiet holds on Rpg of 38 um only. | signoff/pending (classe_lv:spec:settled/schematic); doc/driver.md, section 3.1 | the driver issue |
| L_g counts 49.5 fF of wiring on G, a fixed figure of the record (gate_wiring_ff) from the cells' extraction on 2026-12-23; it does not follow a change of either layout, and Step 3's width sweep (`::alclass::size::width_design`) still computes L_g from C_gg alone. On the schematic, which has no wiring on G, the gate tank is therefore tuned about 7% above 2.45 GHz. | design/classe_lv.design; tcl/alclass/size.tcl; doc/driver.md, section 1 | the driver issue |
| With both cells extracted, the pa bench at VPA x 0.9, -10 dBm gives PAE 22.9% and turn-on 19.9% at ff 85 C, 1.32 V, 21.5% and 21.5% at tt, 1.08 V, and 4.2% and 43.9% at ss 85 C, 1.08 V (scratch runs, 2026-12-23): the network tuned on the schematic loses zero-voltage switching after extraction, as in design review G2. | doc/driver.md, section 7.3 | the driver issue |
| The input stages drawn short took 16% off the sum of their nodes' capacitance, not the half that the chain of commit 90e2149 needed; the couplings between a stage's input and output stubs and tracks remain (X1 to IN1 3.2 fF), and the cell grew from 13959 to 16831 um2 with the larger inv0 and the gap at the bar. | doc/driver.md, section 5 | the driver issue |
