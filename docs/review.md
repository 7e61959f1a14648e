# Review table

One row for each finding of the plan's design review ("Design review of the plan", one round before any
work), with the test or run that answers it and its status. A row is filled by the issue that answers it;
an open row names the issue planned to answer it (tracker number where filed, else the item of the plan's
issue order, architecture section 10).

| id | finding | answered by (test or run) | status |
|---|---|---|---|
| O1 | Step 1 read as "f_max = f0" sized the switch to saturate at the class-E peak current | planned: issue 3 (Device characterisation and Step 1), the width checks on the review's case; the chosen width's checks printed by step 3 (plan item 4) | open |
| O2 | The PAE budget does not close with a 1.2 V gate drive | planned: plan item 4 (step 3 sizing: worst-point PAE margin before layout) and item 6 (sign-off after extraction) | open |
| O3, B3 | The Verilog-A model and datasheet were made from the run that checks them | planned: plan item 8 (hand-over views); this issue's CI already builds once and runs `signoff run` once (.ci/run log: one `signoff run signoff/classe_lv.toml`) | open |
| O4 | Load pull ignored the knee voltage | planned: plan item 7 (load-pull study) | open |
| O5, B1 | CI budget counted the band bench once | docs/ci-budget.md: stand-in decks of the planned size (tests/cases/standin, `make -C tests/cases/standin`), time step from the 1%-of-1 ps convergence rule (3 ps), band runs counted at 36 points x 5 frequencies, per-run caps; CI's own stage times on 8 and on 2 cores | answered for the budget; the caps are kept by plan items 4 to 6 with real benches |
| L1 | No current margin in the switch | planned: issue 3 (the 1.5 x saturation-current check at ss_hot, VDD 1.08 V, with O1) | open |
| L2 | Turn-on taken at VDD/2 reads too late and hides slow gate edges | planned: issue 4 (measure test on two synthetic edges); G will be labelled in classe_lv's top cell (plan item 5) | open |
| L3 | Drain supply left under 1% margin, k_pk from the wrong runs | planned: issue 4 (k_pk from Step 2, ideal-switch stage) and plan item 6 (corners after extraction) | open |
| L4 | A missing figure turned a caught fault into a crash | planned: issue 4 (measure test with a waveform that never turns on) and plan item 6 (the faults check) | open |
| L5 | The +-10% drain supply could be overridden silently | planned: plan item 4 (the pa bench, `signoff sim --at pa_scale=1.0,1.1`) | open |
| B2 | Faults re-ran whole rows and named no row | planned: plan item 6 (the three design-record faults, each naming one pa row); the three layout faults of this issue name their check (lvs, lvs, drc) and rebuild with `make layout` only | open |
| B4 | The budget would be measured too late | docs/ci-budget.md, made in this issue (the switch-cell issue) from stand-in decks of the planned size | answered |
| B5 | Step 2's evaluation count was unbounded | planned: issue 4 (a test that the 1,000-evaluation cap stops the optimiser and says so) | open |

## Second review of the plan

Cases of the issue "Cases from a second review of the plan", found by reading the plan. Each was run as
the shortest simulation that shows it, at tt, on the switch cell's schematic (netlist/classe_lv_sw.spice)
with an ideal gate drive and a stand-in load network (VPA 0.36 V, L_f 10 nH, L_s 3.84 nH, Cb 5 pF, Cp
1.06 pF, 50 ohm, Q = 15 inductors): decks in tests/cases/review2, `make -C tests/cases/review2`, ngspice-45,
2026-12-21, figures in that folder's README. Every case held for the plan as written. None is fixed yet:
each part it needs is not built, so its rule stands in the pending row named, until the issue that builds
the part turns the case into a bench row or a test of its own.

| case | what held | shortest run | rule for the part | pending row |
|---|---|---|---|---|
| 1 | No off state: with no carrier the plan lets G rest high, and the switch then shorts VPA to ground through L_f | case1_idle_high.sp, DC with G at 1.2 V: 27.9 mA from VPA with a 10 nH feed, 58.4 mA with the review's 3 nH, against 5.2 and 4.8 mA mean while transmitting | an enable input that, low, opens inv0's feedback, ties its input to a rail and holds G low; idle VDD and VPA current tested at every corner | alclass:cell:driver |
| 2 | The drain passes 1.5 V when the carrier starts from G high, and the last-10-cycles peak never sees it | case2_start.sp: from G high, 3.15 V in the first cycle against 1.52 V steady (10 nH); from G low, 1.53 V (+1.1%) | max v(DRAIN) held to 1.5 V from carrier start to stop, starting from the defined idle state, at every corner and supply point, and used in the supply choice | classe_lv:spec:peak_vds, alclass:method:supply |
| 3 | The Q = 15 feed model's resistance also drops DC, so k_pk and the peak read low for a real choke | case3_feed_rdc.sp: 1 ohm DC with the same impedance at 2.45 GHz raises mean v(D)/VPA from 0.851 to 0.983 and the peak from 1.518 V to 1.671 V (k_pk 4.22 to 4.64) | the feed inductor gets its own DC resistance with Q = 15 kept at 2.45 GHz; VPA and the peak check use the lowest DC resistance allowed, the efficiency rows the lossy model | alclass:method:supply, classe_lv:spec:peak_vds |
| 4 | The RF drive level at RFIN is not defined, so rows may pass at a level the lab cannot supply, and a high level may overstress inv0's gates | no run: the input buffer is not built | the minimum and maximum available generator power are stated for RFIN; pa and band benches run at the minimum; inv0's gate voltages checked against the rating at the maximum | classe_lv:spec:pae, alclass:cell:driver |
| 5 | Pout as mean(v(OUT)^2)/R_L counts harmonics, so pout, drain_eff and pae read high | case5_harmonics.sp: 23.8% of the output power is not at f0 for the stand-in network (h2 -6.3 dB), 7.2% for a tuned 30 ohm design | Pout is abs(V_OUT(f0))^2/(2 R_L) from the one-bin DFT at the drive frequency, in the power, efficiency, PAE, flatness and model-error figures | classe_lv:spec:pout |

The stand-in network is not a design: the cell's own drain capacitance (0.265 pF at 0.36 V, case5_csw.sp)
is already the whole C_s of R_opt = 45 ohm, so the 30 ohm network is mistuned (k_pk 4.2 against about 3.56
for an ideal class-E, and its steady peak of 1.52 V is over the rating). Step 1 and Step 2 (issues 3 and 4)
size the network; the cases are rerun there on the sized design.
