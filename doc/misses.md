# Listed misses

Test cases that fail, and weaknesses found by a probe or by reasoning, kept here until mended. None of
them fails CI; each names where it shows. A mended one is removed with the change that mends it.

| what | where it shows | since |
|---|---|---|
| The size record's switch (50 fingers of 5 um, from the plan's feasibility deck) fails the on-resistance check at Step 1's R_opt of 30.35 ohm: 3.644 ohm at ss 85 C against 3.035 ohm. About 61 fingers would hold it. Step 3, which chooses the width, is not built yet. | design/step1.txt (width_pass = 0); tests/step1.test, step1-4 | the Step 1 issue |
| The band stand-in at the 3 ps step took 50.7 s in one run, 0.7 s over the 50 s cap of a band run (36.0 s in the run at commit d63013c; timings vary by up to 30% with the machine's load). The real band bench must be lighter than the stand-in or keep within the cap by its own measure. | doc/ci-budget.md; tests/cases/standin | the switch-cell issue |
| One ngspice run of Step 2 has no bound of its own. With an off resistance of 1 Gohm a run stalled at a time step of 1e-23 s and ran for minutes; the deck now uses 1 Mohm and Gear, and 240 random networks ran clean, but a network that stalls would hold Step 2 up, because limits here are counts and ngspice offers no count of time steps. | tcl/alclass/step2.sp | the Step 2 issue |
| Step 2's objective holds the turn-on voltage and slope only, not the output power. Cp is held at Step 1's value, because with it free the search ended anywhere on a family of networks (2.34 to 2.67 dBm, Cp 0 to 0.57 pF in tests/cases/step2_trials), so the power follows from Step 1's impedance transformation; the committed network gives 2.96 dBm at 0.35 V with the ideal switch. | design/step2.txt | the Step 2 issue |
| The drain wiring (157 fF) is a figure in the size record, taken from the extraction at commit d0026d6. It does not follow a change of the layout, and it is not scaled with the capacitor corner in the k_pk runs. | design/classe_lv.design | the Step 2 issue |
| The rows turn_on_full_drive, turn_on_mismatch and pae_mismatch have no limit case of their own in tests/measure.test; they use the figures and limits of turn_on and pae, which have one. | tests/measure.test | the Step 2 issue |
| The driver's chain does not switch at ss 85 C and VDD 1.08 V with a -10 dBm carrier: duty 0% with inv1 directly coupled, 30.3% with inv1 AC-coupled and self-biased, 44.5% with inv0 and inv1 doubled (row duty asks 45 to 55%). The input stages have about 70 mV of gate drive at their trip point there. | tests/cases/driver_study/results.txt; doc/driver.md, section 3 | the driver issue |
| The idle and off benches run at a fixed 2 ps step, which no convergence check against a 1 ps run has set yet (the rule of doc/ci-budget.md). | benches/off.sp | the driver issue |
| Row isolation holds by 6.9 dB on the cells' extracted netlists (-46.9 dBm at ss 85 C, 1.08 V, against -104.7 dBm on the schematic), with the bench's ideal Cb, Cp and inductors; the whole block's wiring is not in it yet. The driver's X3 runs on one 0.3 um Metal4 track, which has not been checked against its peak current. | doc/driver.md, section 2; layout/driver.tcl | the driver issue |
| The benches' network (Cb and Cp) is ideal capacitors in the bench and the switch cell's Csh is the record's 0.12 pF, not Step 2's 0.656 pF; Step 3 and the whole block's netlist replace both. | benches/idle.sp, benches/off.sp; tests/cases/driver_study | the driver issue |

No test case fails at present (`tclsh tests/all.tcl`: every test passes).
