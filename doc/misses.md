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
| The whole run's table passes 60 minutes on 2 cores once the pa, band and quiet benches run on the cells' extraction: the spec stage alone counts 213.8 core-minutes, 107 minutes on 2 cores (2026-12-23). The project's own reduced extraction, which the plan names for this case, is not built. | doc/ci-budget.md | the driver issue |
| Step 2 now counts 183 fF of drain wiring (157 fF before), which moved its Csh from 0.656 to 0.630 pF and its k_pk from 3.6537 to 3.6460, with VPA unchanged at 0.35 V. Step 3's records (design/size.txt, Csh 24.85 um, L_s 6.873 nH, VPA 0.41 V) were tuned from the Step 2 record before the change and were not run again. | design/step2.txt; design/size.txt | the benches' issue |
| Row settled_turn_on fails at the crossing ss -40 C (wcs), VDD 1.08 V, VPA x 0.9: the turn-on of cycles 21 to 30 differs from that of cycles 31 to 40 by 3.861 points against 1 (turn-on 6.74% in the last window). The crossing is not a corner of the lock, so signoff does not judge it. | doc/crossings.md (`make crossings`) | the benches' issue |
| With the class-A input stage the quiet row held on the schematic (at most 5.72 mV) because the lost carrier kicks the gate tank's mode by a few mV, not because the mode is damped: at the quiet bias the gate tank rings at 2.27 GHz with a Q of about 45, which decays only 16.9 dB (a factor of 7) over the 30 periods before the window. A stronger kick would pass the row's 20 mV. | doc/checks.md, section 11; `signoff sim ... modes` | the benches' issue |
| The crossings of signoff/classe_lv_crossings.toml are tied to design/spec.tcl's crossings (whose thresholds the device table holds) by name only: a crossing that the configuration names and the targets do not fails in the post script, but a process, temperature or passive corner that differs between the two is not caught. | signoff/classe_lv_crossings.toml; design/spec.tcl | the benches' issue |
| The modes bench has no row, so `signoff run` does not run it; tests/benches.test runs it through `signoff sim` at the quiet row's 12 points on the schematic and holds only that each prints a least damped mode. | tests/benches.test | the benches' issue |
| Step 3's worst-point PAE margin is 2.7% (30.80% at ss 85 C, 1.08 V, VPA x 0.9), under the 10% that the plan asks before layout; the driver's VDD power (over its budget, doc/driver.md, section 4) is the lever, and the design is not changed yet. The five points also leave out ff 85 C, 1.32 V, VPA x 0.9. | design/size.txt; doc/method.md, section 8.5 | the Step 3 issue |
| `make size` took 38.5 minutes on 6 cores against the plan's 8 minutes on 2 cores for Steps 0 to 3, so CI does not run it and design/size.txt has no [[rebuilt]] entry; test size-23 only holds the record equal to it. | doc/method.md, section 8.6; Makefile | the Step 3 issue |
| `alclass size` with the width sweep picks 70 fingers by their PAE on Step 2's network, then tunes Rr down to 1.265 um; the 70 fingers fail PAE at ss 85 C, 1.08 V, VPA x 0.9 (29.68%) and the rounds stop at three with VPA still moving (0.40 to 0.41 V). The committed records keep the 50-finger design of the run before the sweep, so `make size` does not reproduce them. The objective leaves out PAE and the bias current that a shorter Rr costs. | doc/method.md, section 8.2 | the Step 3 issue |
| Step 3's duty constraint is read at the five points, not at the drive bench's twelve corner and VDD points, and its width sweep compares the widths on Step 2's network before tuning. | doc/method.md, sections 8.2 and 8.3 | the Step 3 issue |
| Round 2 of `make size` stopped at the evaluation cap of 100; round 3 converged at the same VPA. | design/size.txt | the Step 3 issue |
| The 4 ps step of the drive and off benches was checked against 1 ps at one point each on the extracted cells, by a run that is not a committed test. | doc/ci-budget.md | the driver issue |


| G's peak-to-peak swing after extraction lies 33 to 49% under the schematic's at every one of the 24 duty points (0.648 against 1.269 V at ss 85 C, 1.08 V, 25 ps), against the 10% asked; `alclass vgpp` fails on it. The extracted gate tank peaks at 2.34 GHz and the schematic's at 2.60 GHz, and the extracted switch loads the last stage (X2 reaches 0.69 V against 1.00 V). Attempts: the last stage's pull-up of 12 fingers, the follower of one finger, inv0 and the taper (doc/driver.md, sections 2 and 7). | doc/driver.md, section 7; `alclass vgpp` | the logic-level carrier issue |
| With the driver and switch cells extracted, rows pout, drain_eff, pae, turn_on, turn_on_full_drive and turn_on_mismatch of the pa bench fail at the points that signoff/pending names for them. At the crossing ss -40 C (wcs), VDD 1.08 V, VPA x 0.9 the block fails pout, drain_eff, pae, turn_on, locked and settled, and does not settle in 40 cycles. Under mismatch at ss 85 C, 1.08 V, VPA x 0.9 a sample can lose most of its output. The cause is G's swing after extraction (the row above). Until the block is laid out, signoff judges these rows on its schematic, where pout, drain_eff and pae hold at every point. | signoff/pending (classe_lv:spec:pout, drain_eff, pae, turn_on, turn_on_full_drive, turn_on_mismatch); doc/crossings.md | the logic-level carrier issue |
| Row duty after extraction holds at every point, but with little margin at ss 85 C, 1.08 V: 46.17% at 25 ps, and 45.11% in the lowest of 10 mismatch samples at 120 ps against the row's 45%. Mismatch sample 1 there swings G by 0.45 V against 0.59 to 0.70 V in the others while its duty reads 47.54%; the cause was not traced. | doc/driver.md, section 7 | the logic-level carrier issue |
| The gate oxide on the schematic is 1.572 V at ff 85 C, 1.32 V, VPA x 1.1 (120 ps), over Step 3's tuning bound of 1.5675 V, and grows by about 10 mV over cycles 30 to 40. | signoff/pending (classe_lv:spec:gate_oxide) | the logic-level carrier issue |
| The pa bench stops the carrier low with EN. A stop with the carrier high, and EN rising or falling at other phases of a running carrier, were not run; with the hold M0d of one 0.5 um finger the stop flipped X0 and took the gate oxide to 1.670 V, and the weak M0d of 0.15/2 um was checked at the bench's one phase only. | benches/pa.sp; doc/driver.md, section 3 | the logic-level carrier issue |
| Row input_vgs reads 1.447 V at ss 85 C, 1.32 V, VPA x 1.0, 25 ps on the schematic, 53 mV inside its 1.5 V; the pa bench judges it after the block's layout. | signoff/pending (classe_lv:spec:input_vgs) | the logic-level carrier issue |
| Magic 8.3 dropped Rr's EXTBlock hint (MASKHINTS) from the GDS in a four-stage draw of the driver, and LVS found one rppd too few; setting the property a second time keeps it. The cause was not found, so another resistor may lose its hint the same way (LVS would fail). | layout/driver.tcl | the logic-level carrier issue |
| The Pin hand check takes inv0's PMOS at the NMOS's gate charge per um, because the device table holds the NMOS only; the tool's Pin lies 1.33 times over that hand value, which the Miller charge of C_gd explains without a figure of its own. | doc/checks.md, section 9 | the logic-level carrier issue |
| L_g counts 49.6 fF of wiring on G, a fixed figure of the record (gate_wiring_ff) from the cells' extraction on 2026-12-23; it does not follow a change of either layout, and Step 3's width sweep (`::alclass::size::width_design`) still computes L_g from C_gg alone. The schematic's gate tank is tuned about 6% over 2.45 GHz, and with both cells extracted it is tuned about 5% under it. | design/classe_lv.design; doc/driver.md, section 7 | the driver issue |
| design/size.txt, written by Step 3 for the class-A driver, names the width table's chain column inv3_n; the code now writes last_n, so `make size` would not reproduce the file's header even where its figures held. | design/size.txt; tcl/alclass/size.tcl | the logic-level carrier issue |
| The decks of tests/cases/quiet_ring and tests/cases/bench_times name the run folders of carrier_edge_ps now, but were not run again with this driver. | tests/cases/quiet_ring/Makefile; tests/cases/bench_times/Makefile | the logic-level carrier issue |

No test case fails at present (`tclsh tests/all.tcl`: every test passes).
