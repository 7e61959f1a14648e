1. Review findings
==================

Every finding of the plan's design review ("Design review of the plan") has one row in the table below:
the first review (O1 to B5), the second review (R1 to R5), the third review (T1 to T5) and the feasibility
study of the PAE row (F1). A row is filled by the issue that answers it, with the test or run that covers
the finding. An open row names the issue planned to answer it, by its tracker number where one is filed,
and otherwise by its item in the plan's issue order (alclass architecture, section 10). The third review
and F1 give a severity with each finding, and the severity of the O, L, B and R rows, which the review
gives without one, was judged here from the failing case (high for a block that passes sign-off but fails
in use or a CI that cannot finish, medium for a figure read wrong or a margin lost, low for a cost or a
message). The driver study of tests/cases/driver_study and `alclass chain`, which rows below cite for the
class-A input stage, are kept at commit a1e8a46; they were removed with that stage.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 6 26 7 24 27 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status
   * - O1
     - With f_max = f0 read as a sizing rule, VPA 0.36 V and R_opt 35 ohm give 7 fingers of 5 um (R_on
       18.5 ohm), which saturate at the class-E peak current and deliver 0.25 mW at 18% drain
       efficiency.
     - medium
     - f_max with the device's own C_ds is the feasibility check f0 <= f_max. The L and C expressions use
       omega = 2 pi f0 and C_s = C_ds + Csh. Step 3 chooses the width by PAE, then checks R_on <= 0.1
       R_opt at ss_hot and a saturation current of at least 1.5 times the peak current.
     - tests/step1.test: step1-7 (the review's case, VPA 0.36 V, R_opt 35 ohm and 7 fingers of 5 um,
       refused because R_on and the saturation current both fail the width checks), step1-4 (the width
       checks of the record's switch, printed in design/step1.txt) and step1-5 (the feasibility check
       with the device's own C_ds). The sympy check tests/check/step1_sympy.py, run by tests/sympy.test,
       evaluates the L and C expressions with omega = 2 pi f0 and C_s = C_ds + Csh.
     - answered for Step 1. Step 3's width sweep (doc/method.md, section 8.2) picks 70 fingers, whose R_on
       (2.603 against 3.035 ohm) and saturation current (91.3 against 27.2 mA, 1.5 times the simulated
       peak switch current) hold; tests/size.test, size-24 to size-28. The record keeps 50 fingers,
       because the 70 fingers failed PAE after tuning (doc/misses.md).
   * - O2
     - A 50 x 5 um switch needs 0.59 pC of gate charge, so a 1.2 V gate drive spends 1.73 mW against
       1.37 mW out. At VDD 1.32 V and pa_scale 0.9 the PAE is 29% before the taper's own loss.
     - medium
     - Step 3 sizes the switch width and the taper for PAE at the worst point from C_gg, and prints the
       margins before layout. A worst-point PAE margin under 10% changes the design (F1 chose a resonant
       gate drive).
     - doc/driver.md, section 4 (tests/cases/driver_study/power.tcl at commit fef7900): the resonant gate
       drive draws 1.04 mW from VDD at ff 85 C and 1.32 V, against 1.46 mW that plain inverter drive
       would spend on the gate alone (C_gg VDD^2 f0) and 1.15 mW out. design/size.txt (`make size`,
       doc/method.md, section 8.5): the worst-point PAE margin over the five points is 2.7% (30.80% at
       ss 85 C, 1.08 V, VPA x 0.9), under the 10% the plan asks. Plan item 7: the pae row after
       extraction at every corner.
     - measured; open (the PAE margin is under 10%, doc/misses.md)
   * - O3, B3
     - In a clean build the Verilog-A model is missing or fitted to the previous run, so the run must be
       made, the model refitted and the run made again.
     - high
     - The model is fitted before sign-off from the tool's sweep of the ``signoff extract`` netlist, and
       the vamodel bench compares it at three other supplies. The datasheet is made after the run and is
       not a ``[[rebuilt]]`` view. CI builds once and runs signoff once.
     - Plan item 9: a clean-clone CI log with one signoff run, and the figure of row model_error. CI
       already builds once and runs ``signoff run`` once (the .ci/run log shows one ``signoff run
       signoff/classe_lv.toml``).
     - open
   * - O4
     - For a 10 um device at VDD 0.75 V the analytic P_opt is 0.88 mW against 0.53 mW simulated at R_OL,
       2.2 dB high at every point, because the knee voltage was ignored.
     - medium
     - I_MAX and V_knee are taken from the class-A bench, and R_OL = 2 (VDD - V_knee)/I_MAX is stated
       beside the change to equation 11.
     - Plan item 8: the load-pull comparison table, with its reading in the load-pull study.
     - open
   * - O5, B1
     - The band bench was counted once. Flatness at 4 corners and 9 points is 36 runs of 5 transients,
       about 124 core-minutes at 1 ps, and the whole run takes about 125 minutes on 2 cores, past CI's
       hard stop of 120 minutes.
     - high
     - The benches' time step comes from a recorded convergence check against a 1 ps run, which stays as
       the second simulation. The budget is a count x time table with per-run caps.
     - CI time budget: stand-in decks of the planned size (``make -C tests/cases/standin``, commit
       d63013c, 2026-12-21), a 3 ps step from the rule of 1% against the 1 ps run, band runs counted at
       36 points x 5 frequencies, per-run caps, and CI's own stage times on 8 and on 2 cores (clean clone
       of commit de448c2, 2026-12-21). The real band bench (benches/band.sp, five transients in one deck,
       one model load) runs 36 times in signoff's run at a 3 ps step: 12.8 s a run on the schematic, 188.9
       s with the cells extracted (`make -C tests/cases/bench_times`, pass B, 2026-12-23). CI on 2 cores at
       commit 997c2d8 took 1088 s with the pa, band and quiet benches on the schematic (doc/ci-budget.md).
     - answered on the schematic; open after extraction (the band bench is 3.8 times its cap on the
       extracted cells)
   * - L1
     - The switch had no current margin. The saturation current per um at V_gs = V_ds = 1.2 V falls from
       0.48 mA at tt, 27 C to 0.36 mA at ss, 85 C.
     - medium
     - The saturation current at the worst corner (ss_hot) with V_gs at the lowest VDD (1.08 V) must be
       at least 1.5 times the peak current at the highest drain supply (pa_scale 1.1).
     - tests/step1.test: step1-8 and step1-9, just past each bound in both directions (R_on just past
       0.1 R_opt, and a saturation current just under and just over 1.5 times the peak).
     - answered
   * - L2
     - Turn-on taken at VDD/2 reads too late and hides slow gate edges. With a 20 ps edge the drain is at
       0.55 V at the threshold and 0.46 V at VDD/2, with a 60 ps edge at 0.70 V and 0.23 V, so a shrunk
       driver reads better.
     - medium
     - Turn-on is where v(G) crosses the corner's threshold from the device table. G is labelled in the
       top cell.
     - tests/measure.test, measure-8 and measure-9: two gate edges with the threshold below and above
       VDD/2; von is the drain at the threshold crossing (30% and 10%), not at VDD/2 (20%).
       tests/post.test, post-1 and post-2: the bench's post script takes the threshold of the corner
       from the device table (tt and ss 85 C give different von). Plan item 6: G labelled in the top
       cell of classe_lv.
     - answered for the measurement. G's label comes with plan item 6.
   * - L3
     - k_pk rose from 4.05 to 4.60 with a faster edge and with C_s 37% lower. At ff_cold, VDD 1.32 V, cap
       bcs and pa_scale 1.1 the drain passes 1.5 V, and a row at the edge flips between commits.
     - medium
     - k_pk is the largest over every corner and VDD point, with the drain's wiring capacitance, and VPA =
       floor_10mV(1.425/(1.1 k_pk)). After extraction VPA may be lowered in 10 mV steps, at most three
       times, each step recorded.
     - design/step2.txt (``make step2``, commit 722557f): k_pk from runs that start idle, feed_rdc_frac
       0, each corner's C_ds and capacitor factor; 3.6922 at ff -40 C gives VPA 0.35 V, and the final
       network peaks at 1.420 V at pa_scale 1.1. tests/step2.test: step2-11 (the largest k_pk first,
       last and in the middle), step2-12 (k_pk rounded up), step2-13 (a k_pk just past the 10 mV
       boundary of 0.35 V gives 0.34 V), step2-4 (the record's VPA by hand). Step 3 takes k_pk again
       from the transistor-level block at the peak row's 24 points (design/size.txt): 3.1345 at ff
       -40 C, 1.32 V, -10 dBm gives VPA 0.41 V after three rounds, the gate oxide also held
       (doc/method.md, section 8.4); tests/size.test, size-15 (the supply by hand, the worst at unequal
       points in both orders) and size-18 (the rounds stop at three). Plan item 7: peak_vds at ff_cold
       after extraction, and the VPA steps after extraction.
     - answered for the supply choice. The peak after extraction comes with plan item 7.
   * - L4
     - With a shrunk driver no turn-on falls in the window, the post script exits, and signoff counts a
       crash and loses the pae figure.
     - medium
     - Each figure is computed on its own. No turn-on gives von_pct = 100 and a note. Only a failed
       simulation or an unreadable file is an error.
     - tests/measure.test, measure-27: a gate that never reaches the threshold gives von_pct = 100, a
       note line and every other figure. Plan item 7: the faults check passing in the whole run.
     - answered for the measurement. The faults come with plan item 7.
   * - L5
     - ngspice keeps the last .param of a name without a warning, so a pa_scale default in an include
       runs the 9 supply points at nominal and the drain supply's +-10% is never simulated.
     - high
     - The deck sets ``VPA = {vpa_nom * pa_scale}``. pa_scale = 1.0 is set only in each corner's params,
       and the params file holds vpa_nom alone.
     - tests/benches.test, benches-1: ``signoff sim signoff/classe_lv.toml pa --schematic --corner tt
       --samples 0 --at vdd=1.2 --at pa_scale=1.0,1.1``, in which the drain supply's mean current over
       cycles 31 to 40 (the pa bench's ivpa_ma) must rise by 1.05 to 1.15 times; it read 1.1089 (5.3822 and
       5.9684 mA at tt, 1.2 V, in ``signoff sim signoff/classe_lv.toml pa --schematic`` of all points on
       the working tree committed as 997c2d8, 2026-12-23).
     - answered
   * - B2
     - ``fails = "spec"`` reruns the whole specification with the band bench (about 490 core-minutes), and
       the three row faults are 108 runs that name no row.
     - high
     - Each design-record fault names one pa-bench row shown to go from pass to fail and rebuilds with
       ``make netlist layout``. The 108 runs of the three faults are counted in the budget.
     - Plan item 7: the three design-record faults in the whole run, and the budget table. The three
       layout faults of the switch cell name their check (lvs, lvs, drc) and rebuild with ``make layout``
       only.
     - open
   * - B4
     - The switch-cell issue has no driver or benches, so its CI time says minutes while the real run
       takes two hours.
     - medium
     - The switch-cell issue times stand-in decks of the planned size, with caps of 10 s a pa run and 50 s
       a band run. Design work iterates with ``signoff sim`` and ``--only spec``, and one whole run is made
       at the end of an issue.
     - CI time budget, made in the switch-cell issue from stand-in decks of the planned size. One run of
       the band stand-in went 0.7 s over its cap, which is recorded in Listed misses.
     - answered
   * - B5
     - An optimiser without a cap on its evaluations can run past the 5-minute sizing budget.
     - low
     - Step 2 makes at most 1,000 evaluations (about 0.1 s each).
     - tests/step2.test, step2-1: a cap of 6 stops the search after 6 evaluations, and the record says
       "stopped by the evaluation cap", and Step 2 then stops untuned. step2-2: the committed run used 225
       of its 1,000 evaluations (104 s for `make step2` on one core at commit c19a400).
     - answered
   * - R1
     - No off state. With RFIN quiet G may rest high, and G at 1.2 V drew 27.9 mA from VPA through a
       10 nH feed (58.4 mA with 3 nH) against 5.2 mA while transmitting.
     - high
     - Port EN. Low opens inv0's feedback, holds inv0's input near its bias with a keeper and holds G low.
       Row idle_current is at most 5 uA at every corner.
     - Case 1 of section 2 shows the failure. benches/idle.sp through `signoff sim
       signoff/classe_lv.toml idle --schematic` at commit c2e4b05: at most 1.62 uA at every corner on
       the schematic, and 1.658 uA on the cells' extracted netlists in signoff (doc/driver.md, section 2).
     - answered for the driver and switch cells; the whole block's layout follows (plan item 6)
   * - R2
     - Starting from G high the drain reached 3.15 V in the first cycle against 1.52 V steady, and a peak
       taken over the last 10 cycles never sees it.
     - high
     - Every bench starts idle. vpk_v is the maximum from carrier start to carrier stop, and k_pk is taken
       over the same span.
     - Case 2 of section 2 shows the failure. tests/measure.test, measure-6 and measure-7: a peak in
       cycle 5 is found, and peaks before carrier start and after carrier stop are not counted.
       design/step2.txt: k_pk from runs that start idle over the whole carrier (the largest drain
       voltage falls in cycle 5 at tt and the ff corners). Plan item 5: row peak_vds on the pa bench's whole
       timeline.
     - answered for the measurement and the supply (pending row alclass:method:supply dropped); row
       peak_vds stays open (classe_lv:spec:peak_vds)
   * - R3
     - The Q = 15 series model also drops DC, so k_pk read 4.22 where a 1 ohm choke gives 4.64 (peak
       1.518 V against 1.671 V, over the 1.5 V rating).
     - high
     - The feed inductor has its own DC resistance, with Q = 15 kept at f0. The peak row and the supply
       choice run at feed_rdc_frac 0, the efficiency rows at 1.
     - Case 3 of section 2 shows the failure. tests/inductor.test, inductor-2 and inductor-3: Q = 15 at
       2.45 GHz at feed_rdc_frac 0, 0.1 and 1, and the DC resistance of its formula. design/step2.txt:
       k_pk at feed_rdc_frac 0. Plan item 5: row peak_vds at feed_rdc_frac 0.
     - answered for the model and the supply (pending row alclass:method:supply dropped); row peak_vds
       stays open (classe_lv:spec:peak_vds)
   * - R4
     - The RF drive level at RFIN was undefined, so the rows could pass only at a level the lab cannot
       supply, and a high level could overstress inv0.
     - high
     - The RFIN range is stated in available power, now -10 to 0 dBm (after T1). Every row holds
       at -10 dBm (corner parameter pin_dbm), and the Pin of PAE is the available power.
     - The drive bench (benches/drive.sp) reads vgs_in_v over the whole run from idle at -10 and 0 dBm
       at every corner: at most 1.33 V on the schematic (doc/driver.md, section 3). Plan item 5: the rows
       at pin_dbm -10 and row input_vgs on the pa bench.
     - the driver's part shown; open (pending row classe_lv:spec:pae)
   * - R5
     - Pout as mean(v(OUT)^2)/R_L counted harmonics, 23.8% of the stand-in's power (7.2% for a tuned
       30 ohm design), so pout, drain_eff and pae read high.
     - medium
     - Pout is taken from the one-bin DFT at f0 in the pout, drain efficiency, PAE, flatness and model
       error figures.
     - Case 5 of section 2 shows the failure. tests/measure.test, measure-2: a 1 V sine with 0.5 V at
       2 f0 reads 10 dBm (mean(v^2)/R_L would read 10.97 dBm). tests/step2.test, step2-17: the one-bin DFT
       against ngspice's fourier on the Step 2 network (1.9152 against 1.9151 mW).
     - answered for the measurement; row pout stays open until the bench (classe_lv:spec:pout)
   * - T1
     - At +10 dBm (2 V open-circuit) inv0's input swung from -0.84 to 3.05 V at VDD 1.32 V (1.72 V even
       with a 50 ohm termination). A start from a rail added the swing to the rail (1.48 V already
       at -10 dBm).
     - high
     - The RFIN range is -10 to 0 dBm (0.63 V amplitude, about 0.2 V of margin around a mid-rail bias).
       In idle a keeper holds inv0's input near its bias, never at a rail.
     - The keeper holds inv0's input near its bias in idle (tests/cases/driver_study and the drive
       bench): vgs_in_v at 0 dBm at most 1.33 V over the whole run from idle at every corner on the
       schematic (doc/driver.md, section 3). Plan item 5: row input_vgs at 0 dBm on the pa bench.
     - the driver's part shown; open (row input_vgs)
   * - T2
     - Only -10 dBm was checked, yet at the high drive the input rectified (bias 0.66 to 1.10 V, duty
       49.6 to 58.4%). With the ideal stage turn-on was 5.4% at 58% duty and 23.5% at 42%, and PAE with
       the available power subtracted fell under 30% above about -7.4 dBm.
     - high
     - PAE is specified at -10 dBm. Rows turn_on_full_drive, peak_vds and duty also hold at 0 dBm and
       share their runs.
     - Row duty at -10 and at 0 dBm on the drive bench: 51.63 to 53.36% on the schematic, failing at 2
       of 24 points after extraction (doc/driver.md, section 3). The pa bench in signoff
       (``signoff run signoff/classe_lv.toml``, its schematic items, 2026-12-23) runs rows
       turn_on_full_drive, peak_vds, input_vgs and gate_oxide at 0 dBm with a DC-lossless feed at every
       corner, VDD and VPA point: peak_vds at most 1.414 V, input_vgs 1.453 V and gate_oxide 1.456 V hold,
       and turn_on_full_drive fails at 1 of 36 points (10.46% at ss_hot, 1.32 V, VPA x 0.9).
     - shown on the schematic; open (pending row classe_lv:spec:turn_on_full_drive/schematic; row duty
       holds after extraction, doc/driver.md, section 3.1)
   * - T3
     - The budget left out the full 10 core-minutes of sizing, the fault rebuilds and the Verilog-A fit
       (about 90 core-minutes). Each crossing made a full corner would add about 15 and pass 60 minutes
       with two.
     - medium
     - The budget is recounted at 97 core-minutes (alclass architecture, section 7). A stage over its row
       is made lighter, never dropped, and a failing crossing becomes a corner of one targeted row.
     - CI time budget from the real runs and CI's own time on 2 cores. Plan items 5 to 7 replace the
       stand-in rows with real runs, and plan item 7 adds the crossings.
     - open
   * - T4
     - With the ideal stage a duty of 46 to 54% moved Pout by only 0.08 dB but turn-on from 1.7 to 7.6%,
       so a settling row on Pout alone passes while the bias still drifts.
     - medium
     - Row settled_turn_on holds the turn-on of cycles 21 to 30 within 1 point of cycles 31 to 40.
     - tests/measure.test, measure-24: steady power (settle_db under 1e-7 dB) while the turn-on voltage
       drifts by 2 points, which settle_von_pct reads; measure-23: a growing output that settle_db reads
       (0.67 dB). Row settled_turn_on on the pa bench in signoff's run (schematic items, 2026-12-23): at
       most 0.733 points at the 36 points of the lock; at the crossing ss -40 C, 1.08 V it reads 3.861
       points and fails (doc/crossings.md, doc/misses.md).
     - answered on the schematic at the lock's corners; open at the crossing ss -40 C
   * - T5
     - The feed's shunt resistor (R_dc^2 + X^2)/(X/15 - R_dc) divides by zero at feed_rdc_frac 1, the
       default, and is negative at 1.2 (-11.6 kohm for 10 nH) without a warning.
     - low
     - The shunt is written as a conductance, zero at 1, and a feed_rdc_frac outside 0 to 1 is refused.
     - tests/inductor.test: inductor-2 and inductor-3 at feed_rdc_frac 0, 0.1 and 1; inductor-4 and
       inductor-5 refuse 1.001 and -0.001, and ngspice's message names the rule.
     - answered
   * - F1
     - Plain tapered-inverter drive of a 250 um switch (R_opt 30 ohm, 3.9 nH feed) gave 32.0% PAE at ss,
       85 C, VDD 1.32 V and VPA x 0.9 before extraction, with 2.38 mW of driver power against 1.89 mW
       out, a margin of 2 points. With a 10 nH feed it gave 26.2%.
     - high
     - A resonant gate network with its inductor as the port pair GL and G gave 50.0% at the same point
       with 0.21 mW of driver power. L_f is a Step 2 variable, and row gate_oxide bounds the gate swing.
     - doc/driver.md, section 4: the driver's VDD power by stage at ss and ff 85 C, 1.08 and 1.32 V, and
       the gate tank's loss, 81 to 119 uW, within 0.7% of a hand calculation (doc/checks.md, section 8).
       Plan item 7: the pae row after extraction at every corner.
     - the driver's part shown; open (row pae)
   * - F2
     - With the transistor the Step 2 network misses zero-voltage switching (8.9% turn-on at tt and
       14.5% at ss 85 C with a 30 ps pulse, 25 to 34% with a sine gate), and a tuned gate and drain can
       oscillate together.
     - high
     - Step 3 tunes Csh, L_s and the gate bias on the transistor-level block at five fixed points, two of
       them crossings, for the largest least margin, with duty, peak and gate oxide as constraints.
     - design/size.txt (`make size`, doc/method.md, section 8): the five points' turn-on fell from 11.7
       to 42.2% before tuning to 1.06 to 9.03% after, with Csh 0.930 pF, L_s 6.873 nH, Rr 15.585 um and
       VPA 0.41 V; tests/size.test (size-1 to size-23). Rows locked and quiet in signoff's run on the
       schematic at every corner (2026-12-23): lock_pct at most 0.065% at the 36 points of the lock, and
       vd_pp_mv at most 5.72 mV at the 12 points of the quiet row. Turn-on on the schematic at all 36
       points fails at 1 (10.13% at ss_hot, 1.32 V, VPA x 0.9, pending row turn_on/schematic).
     - answered for locked and quiet on the schematic; open (turn-on at one point, rows after extraction)
   * - S1
     - The quiet bench had no defined kick: a bias ramp left a drift of 0.85 to 11 mV that vd_pp_mv read,
       and a mode growing 5% a period read 1 to 4 mV and passed.
     - high
     - The quiet bench loses the carrier (5 cycles at 0 dBm, then stopped with EN high) and reads vd_pp_mv
       over periods 31 to 40 after the stop; an ac check of each gate-drain mode's damping at the quiet
       bias is the second check.
     - benches/quiet.sp in signoff at every corner and VDD point of row quiet (schematic items,
       2026-12-23): at most 5.72 mV. tests/measure.test, measure-43 and measure-44: ringing decaying to
       0.85 and growing 1% a period read their hand swings (9.080604 and 2084.409 mV). The modes bench
       (benches/modes.sp) at the 12 points of the row, run by tests/benches.test, benches-2; at tt,
       1.32 V it finds the gate tank at 2.268 GHz with Q 44.7, and the quiet deck run on to 100 ns rings
       at 2.266 GHz with Q 44.7 to 45.7 once the bias has settled (doc/checks.md, section 11).
     - answered on the schematic; the tank's Q of about 45 leaves the row held by a small kick
       (doc/misses.md)
   * - S2
     - The budget counted runs well under their caps, but extraction gives each device its own finger and
       wiring: a scratch pa deck took 0.26 s as one 80-finger device and 9.6 s with every finger's R and
       C and a split chain.
     - high
     - The run time on signoff's extracted netlists is measured once the driver and switch cells exist,
       and the table is set from it; over 45 minutes on 2 cores, sign-off uses the project's own
       extracted netlist with merged finger groups.
     - doc/ci-budget.md, section "Benches on the extracted cells": one drive run on the cells' rc
       extraction, timed at four time steps; section "The block's benches: schematic against the extracted
       cells": every bench three times on the schematic and on the extracted cells (14 to 15 times slower
       for the transient benches in pass B, 14 to 19 over four passes), and the spec stage counted at
       213.8 core-minutes, 107 minutes on 2 cores, on signoff's extraction.
     - measured; open (the lock's runs do not fit on signoff's extraction; the reduced extraction is not
       built)
   * - S3
     - The gate oxide is worst at start-up under its own row's conditions, which the tuning did not use
       (1.698 V with a 2 kohm damping, 1.82 V undamped in cycles 2 and 3).
     - medium
     - A damping rppd across L_g sized for start-up; Step 3 checks peak and vgox under the rows'
       conditions.
     - tests/cases/driver_study, points start_hot and start_cold (ff 85 C and -40 C, VDD 1.32 V, 0 dBm,
       VPA 0.385 V, DC-lossless feed): vgox_v 1.425 and 1.392 V over the whole run, under 1.5675 V
       (doc/driver.md, section 3); signoff's drive bench under the same conditions (`signoff sim
       ... drive --at pin_dbm=0 --at vdd=1.32 --at pa_scale=1.1 --at feed_rdc_frac=0`) gave 1.422 and
       1.389 V on the schematic and 0.993 and 0.958 V on the extracted cells. Step 3 holds the peak
       under 1.425 V and the gate oxide under 1.5675 V at ff 85 C and -40 C, VDD 1.32 V, VPA x 1.1, 0 dBm,
       DC-lossless feed, in every evaluation: 1.360 and 1.407 V peak, 1.456 and 1.414 V gate oxide at
       the chosen design (design/size.txt, round 3). Cycle by cycle
       (tests/cases/driver_study/startup.txt) the start exceeds the gate oxide of cycles 31 to 40 by 13
       and 19 mV (start_excess_v; tests measure-20a to measure-20f), against 0.5 V in the scratch block.
       Plan item 5: Step 3's constraint and row gate_oxide.
     - the driver's part shown; open (row gate_oxide)
   * - S4
     - A fixed gate bias gave 58.9% duty at ff 85 C and 1.08 V; the width sweep sat at VDD 1.32 V.
     - medium
     - A replica gate bias that follows the threshold.
     - GL from a replica stack and a follower (doc/driver.md, section 1): duty 51.63 to 53.36% at all 24
       points of row duty on the schematic, 52.32 to 53.40% over 10 mismatch samples at ss 85 C, 1.08 V.
       After extraction the row fails at 1 of 24 points (section 3 of doc/driver.md), and
       tests/cases/driver_study/wiring.tcl shows that no larger chain and no current-biased inv0 tried
       holds the layout's wiring within the power budget. Step 3 tunes the gate bias (Rr's length) with
       the duty held to 47 to 53% at its five points: 49.30 to 52.39% at the chosen design
       (design/size.txt). The width sweep takes each width's PAE at ss 85 C as the lower of VDD 1.08 and
       1.32 V (doc/method.md, section 8.2).
     - the driver's part shown; row duty holds after extraction at every point (doc/driver.md, section 3.1)
   * - S5
     - Holding inv0's input at its bias with the feedback open leaves inv0 at its trip point (47 uA at tt
       and 1.2 V for a 2/4 um inv0, 149 uA at ff 85 C and 1.32 V), and with EN low a -10 dBm carrier
       reached 50 ohm at -5.9 dBm.
     - medium
     - EN power-gates inv0 and inv1 with a header and a footer, pulls inv1's output high so that the
       chain rests at a rail, and takes GL, and so G, low; a keeper holds inv0's input near its bias.
     - benches/idle.sp and benches/off.sp through `signoff sim ... --schematic` at commit c2e4b05: at
       most 1.62 uA idle and at most -104.7 dBm at OUT with a 0 dBm carrier, at every corner on the
       schematic; on the cells' extracted netlists in signoff at most 1.658 uA and -73.4 dBm (doc/driver.md,
       section 2).
     - answered for the driver and switch cells; the whole block's layout follows (plan item 6)
   * - G2
     - The network loses zero-voltage switching and PAE once both cells are extracted.
     - high
     - Step 3's last round on the extracted cells (not built).
     - With both cells extracted pout, drain_eff, pae and turn_on fail (doc/misses.md).
     - open (plan item 8)
   * - G3
     - The driver's VDD power is the largest single loss at the PAE-worst point: 1.21 mW at ff_hot,
       1.32 V, VPA x 0.9 on the schematic against 1.00 mW out, and a PAE of 33% there needs the driver at
       about 0.55 mW while its chain still starts at ss_hot, 1.08 V.
     - high
     - GL decoupled so that the follower does not rectify its ripple (G6), the VDD power split by group
       on the schematic and the extraction, and row pae after extraction.
     - doc/driver.md, section 4.1: by group on the schematic before and after at ff 85 C 1.32 V, ss 85 C
       1.32 and 1.08 V and tt 1.2 V (tests/cases/driver_study/gl_bias.txt against gl_study.txt); the bias
       group falls from 359 to 210 uW and the total from 1.212 to 1.043 mW at ff 85 C, 1.32 V. Rd's loss
       checked by hand there: V^2/(2 Rd) = 55.5 uW against 64.5 uW from the simulated waveform. On the
       driver's extraction 1.230 mW (1.334 before), split by group with each extracted transistor's VDD
       behind a 0 V source (tests/cases/standin_drv/standin.txt): inv2 and inv3 take 80 and 55 uW more
       than on the schematic. Row pae after extraction waits for the block's layout.
       With the chain that started after extraction at commit a1e8a46 the stand-in drew 1.375 mW.
       With RFIN on the logic-level carrier (K1; doc/driver.md, section 6) the stand-in draws 0.738 mW
       (inv0 87, inv1 159, the last stage 360 and the bias 130 uW; tests/cases/standin_drv/standin.txt
       after `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23), and row pae on the schematic holds at every point (38.12% at worst).
     - answered for the driver's power on its extraction; open for row pae after extraction
   * - G4
     - Row duty read a gate that does not switch: on the extracted driver at ss_hot, 1.08 V, -10 dBm, G
       moved from 0.42 to 0.55 V and read 60.7%, and with Rr at 50 um 45.9%, a pass.
     - medium
     - A duty is given only where G passes the corner's threshold by at least 0.1 V both ways in every
       cycle of 31 to 40; otherwise the bench prints none, with its reason, and the row fails.
     - tests/measure.test, measure-56 to measure-60: a gate resting at 0.42 to 0.55 V against 0.48 V gives
       no duty with its reason; 0.11 V past the threshold both ways gives 50%, and 0.09 V short on either
       side gives none; one cycle of ten 0.09 V short gives none and names the cycle; a file without a
       gate column or a missing file fails. In signoff's drive bench on the extracted cells the point
       ss_hot, 1.08 V, -10 dBm now prints no duty (G 0.493 to 0.538 V against 0.4814 V,
       `make -C tests/cases/bench_times`, 2026-12-23). With GL decoupled the same point prints no
       duty (G 0.381 to 0.502 V) and none of 10 mismatch samples gives one (`signoff sim
       signoff/classe_lv.toml drive --corner ss_hot --samples 10 --at vdd=1.08 --at pin_dbm=-10` on the
       working tree of commit 2cb74b4 with that driver, 2026-12-23; doc/driver.md, section 3).
       With the input stages drawn short, L_g for G's extracted wiring and inv0 and inv1 raised, the
       row holds after extraction at all 24 points (46.82 to 52.06%, `signoff run
       signoff/classe_lv.toml --only spec` on the working tree of commit 90e2149 with these changes,
       2026-12-23) and all 10 mismatch samples switch at ss_hot, 1.08 V, -10 dBm (45.41 to 47.93%,
       scratch run at commit a1e8a46).
       With the chain for the logic-level carrier the row holds after extraction at all 24 points
       (46.17 to 52.59%, `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23) and in all 10 mismatch samples at each carrier edge at ss_hot, 1.08 V
       (45.11 to 47.54% at 120 ps, 45.36 to 46.66% at 25 ps; doc/driver.md, section 7).
     - answered; the margin at ss_hot, 1.08 V is thin (doc/misses.md)
   * - H4
     - With duty withheld for a gate that does not switch and a missing figure an error of the tool's
       runs, the first evaluation at ss_hot, 1.08 V on the extracted driver would stop Step 3.
     - medium
     - A figure that the waveform does not define is reported absent with its reason; the tool's searches
       score an absent duty as the largest violation and go on; only a failed simulation, an unreadable
       file or an unparsed line is an error.
     - tests/size.test, size-8b: an absent duty scores 1, above a duty of 0.1% (0.9979) and 99.9% (0.8849);
       `alclass chain`, which counted an absent duty as a miss, was removed with the class-A input stage,
       and `alclass vgpp` counts an absent swing as a miss (tests/driver.test, driver-34). Step 3's other
       figures still stop it when absent (Step 3 at every point, issue 26).
     - answered for the duty; open for Step 3's other figures
   * - G6
     - The driver's 1.21 mW at ff_hot, 1.32 V, VPA x 0.9 holds 0.36 mW in the bias group, because GL
       carries 0.4 V of ripple through a 1 pF Cb that the follower rectifies; that rectified current is
       also what damps the gate tank.
     - high
     - GL is decoupled well enough that the follower does not rectify, the tank is damped by the rppd Rd,
       the follower and replica are sized for GL's settling, and inv0's reference is flat over VDD.
     - Built: Cb of 7.43 pF and Cr of 4.52 pF (cap_cmim arrays), Cr precharged to VDD by Mrp and shared
       onto GL by Mrn when EN rises, Rd of 3.08 kohm across L_g, L_g 13.4 nH (doc/driver.md, sections 1
       and 7.4; tests/driver.test, driver-15 and driver-28 to driver-30). On the schematic GL's ripple is
       43 mV at ff 85 C, 1.32 V, VPA x 0.9, the driver draws 1.043 mW there against 1.212 mW and PAE is
       30.15% against 28.14%; GL is within 10 mV of its value by cycle 20 at ss 85 C, 1.08 V
       (tests/cases/driver_study/gl_bias.txt). `signoff run signoff/classe_lv.toml --only spec` holds
       gate_oxide (1.437 V), settled, settled_turn_on (0.82 points) and quiet (7.18 mV) on the schematic;
       drc and lvs pass on the cell of 184.6 by 75.6 um. inv0's reference is not flat: the candidates of
       tests/cases/driver_study/inv0_ref.txt spread 1.42 times at best and break settled_turn_on
       (doc/driver.md, section 7.5). Turn-on at ss 85 C, 1.32 V, VPA x 0.9 rose from 10.13 to 10.98%
       with Step 3's Rr (section 7.4).
       L_g is now 11.66 nH, for C_gg and 49.6 fF of G's extracted wiring (driver-15, driver-31).
       With the logic-level carrier inv0's reference is gone with the class-A stage (K1), the follower
       and its load have one finger each (80 uW less at ff 85 C, 1.32 V), and on the schematic
       settled reads 0.023 dB, quiet 0.103 mV and gate_oxide 1.572 V (`signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23; doc/driver.md, section 5).
     - answered for GL's decoupling, damping and start; open for turn-on and the gate oxide's tuning
       bound on the schematic
   * - F3, F4, F5
     - Scratch drivers met every row before extraction with almost no PAE margin (30.69, 31.49 and
       35.25% at ff 85 C, 1.32 V, VPA x 0.9), their chains drawing 1.08, 0.87 and 0.54 mW; a chain of
       mixed finger widths latched, and the start at ss 85 C, 1.08 V rested on inv0 and inv1 sharing a
       trip point.
     - high (F3, F4), medium (F5)
     - The driver is sized against a VDD power budget, one finger width throughout, the last stage
       skewed, the gate tuned to the switch's C_gg in series with Cb and damped, and the start at ss 85 C
       shown under mismatch.
     - doc/driver.md: one finger width, inv3 with the weaker pull-up, the start at ss 85 C, 1.08 V over
       10 mismatch samples (every sample switched), and the VDD power by stage (1.04 mW at ff 85 C,
       1.32 V, over the budget); `alclass chain` prints each chain's power against the budget (1.131 mW
       against 0.560 mW with the layout's wiring allowance, section 6). Step 3 (design/size.txt): every
       binding row holds on the schematic at its worst of the five points, the PAE row by 2.7% (30.80%)
       and turn-on by 9.7% (9.03%). Plan item 7: rows pae and turn_on after extraction.
       With GL decoupled (doc/driver.md, section 4.1) the driver draws 1.043 mW on the schematic and
       1.230 mW on its extraction at ff 85 C, 1.32 V, VPA x 0.9 (tests/cases/standin_drv/standin.txt),
       against 0.8 mW; row pae on the schematic fails at 1 of 36 points (29.93%) against 4.
       With inv0 and inv1 raised to start after extraction, the stand-in drew 1.375 mW and pae on the
       schematic failed at 2 of 36 points (28.69%). With the logic-level carrier (K1) the stand-in draws
       0.738 mW and PAE reads 35.36% there with the switch on its schematic, and row pae on the
       schematic holds at all 36 points (38.12% at worst; `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23).
     - the driver's part shown; the power budget met on the driver's extraction; open (rows pae and
       turn_on after extraction)
   * - K1
     - With a 50 ohm generator at RFIN the first stages ran as a class-A limiting amplifier: 1.375 mW on
       the driver's extraction at ff_hot, 1.32 V, VPA x 0.9, and G swinging 0.43 to 0.50 V at ss_hot,
       1.08 V after extraction.
     - high
     - RFIN takes the tag's logic-level carrier (lock parameter carrier_edge_ps, 120 and 25 ps); inv0
       is a small EN-gated inverter and the chain is tapered by rule; Pin is the carrier source's
       delivered power; row input_cap bounds RFIN's capacitance.
     - Every bench drives RFIN with a PULSE of ramps carrier_edge_ps / 0.8 (``benches/*.sp``); pae_pct takes
       Pin from the carrier source's delivered charge, cin_ff and rfin_edge_ps are new figures
       (tests/measure.test, measure-3 to measure-3d and measure-14b; tests/post.test, post-1 and post-10);
       the taper by hand (tests/driver.test, driver-17 to driver-21). The driver draws 0.738 mW on its
       extraction at ff_hot, 1.32 V, VPA x 0.9 (tests/cases/standin_drv/standin.txt), PAE there reads
       35.36% and at ss_hot, 1.08 V, VPA x 0.9 33.65% with the switch on its schematic; row pae on the
       schematic holds at every point (38.12% at worst) and input_cap reads 5.50 fF at worst (`signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23;
       doc/driver.md, sections 5 and 6).
     - answered for the driver; open for rows pae and turn_on after the block's layout
   * - K2
     - Row duty passes a gate that barely drives the switch: 47.44% at ss_hot, 1.08 V on the extracted
       cells while G swings 0.43 to 0.50 V.
     - medium
     - The drive bench prints vg_pp_v, G's peak-to-peak swing over cycles 31 to 40, held after
       extraction within 10% of the schematic's at every duty point.
     - tests/measure.test, measure-14c and measure-14d (vg_pp_v by hand, a missing G column);
       tests/driver.test, driver-33 to driver-36 (`alclass vgpp`: 10.1% over and under in both orders,
       an absent swing, a missing folder or run). `alclass vgpp` on the spec run against `signoff sim
       signoff/classe_lv.toml drive --schematic` (same tree and date) finds every one of the 24 points 33
       to 49% under the schematic's swing (doc/driver.md, section 7).
     - open (the swing after extraction; doc/misses.md)

2. Second review cases
======================

The cases of the issue "Cases from a second review of the plan" were found by reading the plan. Each was
run as the shortest simulation that shows it, at tt, on the switch cell's schematic
(netlist/classe_lv_sw.spice) with an ideal gate drive and a stand-in load network (VPA 0.36 V, L_f 10 nH,
L_s 3.84 nH, Cb 5 pF, Cp 1.06 pF, 50 ohm, Q = 15 inductors). The decks are in tests/cases/review2 and were
run with ``make -C tests/cases/review2`` (ngspice-45, 2026-12-21, decks and figures committed in 8261589),
with the figures in that folder's README. Every case held for the plan as written. None is fixed yet,
because each part it needs is not built, so its rule stands in the pending row named until the issue that
builds the part turns the case into a bench row or a test of its own. The cases are listed in the table
below, and rows R1 to R5 of section 1 follow them.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 22 27 28 18

   * - case
     - what held
     - shortest run
     - rule for the part
     - pending row
   * - 1
     - No off state. With no carrier the plan lets G rest high, and the switch then shorts VPA to ground
       through L_f.
     - case1_idle_high.sp, DC with G at 1.2 V: 27.9 mA from VPA with a 10 nH feed, 58.4 mA with the
       review's 3 nH, against 5.2 and 4.8 mA mean while transmitting.
     - An enable input that, low, opens inv0's feedback, ties its input to a rail and holds G low. Idle
       VDD and VPA current tested at every corner.
     - alclass:cell:driver
   * - 2
     - The drain passes 1.5 V when the carrier starts from G high, and the peak over the last 10 cycles
       never sees it.
     - case2_start.sp: from G high, 3.15 V in the first cycle against 1.52 V steady (10 nH). From G low,
       1.53 V (+1.1%).
     - max v(DRAIN) held to 1.5 V from carrier start to stop, starting from the defined idle state, at
       every corner and supply point, and used in the supply choice.
     - classe_lv:spec:peak_vds, alclass:method:supply
   * - 3
     - The resistance of the Q = 15 feed model also drops DC, so k_pk and the peak read low for a real
       choke.
     - case3_feed_rdc.sp: 1 ohm DC with the same impedance at 2.45 GHz raises mean v(D)/VPA from 0.851 to
       0.983 and the peak from 1.518 V to 1.671 V (k_pk 4.22 to 4.64).
     - The feed inductor gets its own DC resistance with Q = 15 kept at 2.45 GHz. VPA and the peak check
       use the lowest DC resistance allowed, the efficiency rows the lossy model.
     - alclass:method:supply, classe_lv:spec:peak_vds
   * - 4
     - The RF drive level at RFIN is not defined, so rows may pass at a level the lab cannot supply, and a
       high level may overstress the gates of inv0.
     - No run, because the input buffer is not built.
     - The minimum and maximum available generator power are stated for RFIN. The pa and band benches run
       at the minimum, and the gate voltages of inv0 are checked against the rating at the maximum.
     - classe_lv:spec:pae, alclass:cell:driver
   * - 5
     - Pout as mean(v(OUT)^2)/R_L counts harmonics, so pout, drain_eff and pae read high.
     - case5_harmonics.sp: 23.8% of the output power is not at f0 for the stand-in network (h2 -6.3 dB),
       7.2% for a tuned 30 ohm design.
     - Pout is abs(V_OUT(f0))^2/(2 R_L) from the one-bin DFT at the drive frequency, in the power,
       efficiency, PAE, flatness and model-error figures.
     - classe_lv:spec:pout

Note that the rule of case 1 ties inv0's input to a rail. The third review changed this (T1), and in idle
a keeper now holds the input near its bias. The stand-in network is not a design. The cell's own drain
capacitance (0.265 pF at 0.36 V, case5_csw.sp) is already the whole C_s of R_opt = 45 ohm, so the 30 ohm
network is mistuned (k_pk 4.2 against about 3.56 for an ideal class-E, and a steady peak of 1.52 V, over
the rating). Step 1 and Step 2 (issues 3 and 9) size the network, and the cases are rerun there on the
sized design.

3. Sixth review: the logic-level carrier
========================================

The sixth review ("Sixth review: the logic-level carrier (K1)" of the plan's design review) found four
faults in the changed plan and lock. Its ids L1 to L4 are its own and are not the first review's L rows.
Each is answered in the benches and measure.tcl, and the table gives the test or run that shows it.

.. list-table:: Findings of the sixth review
   :header-rows: 1
   :widths: 6 26 7 24 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - L1
     - Pin read as mean(v(RFIN) i(source)) is about zero, because ngspice counts a source's current into
       its + node, and nothing bounded RFIN's capacitance.
     - high
     - Pin is VDD f0 times the charge that the carrier source delivers into RFIN while its current flows
       into RFIN; cin_ff = Pin / (VDD^2 f0) for row input_cap.
     - tests/measure.test: measure-3 (PAE 9/26 with 1 mW into RFIN), measure-3b (twice that charge back
       out of RFIN still reads 1 mW), measure-3c (cin 283.4467 fF by hand), measure-3d (no i(vrf) column
       fails) and the limit case of input_cap. doc/checks.md, section 9: Pin 23.23 uW against C_gg VDD^2
       f0 = 17.50 uW by hand at ff 85 C, 1.32 V (ratio 1.33, the Miller charge). input_cap 5.50 fF at
       worst on the schematic (`signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23).
     - answered
   * - L2
     - max(v(RFIN), VDD - v(RFIN)) reads VDD whatever the design.
     - low
     - vgs_in_v is the largest voltage between RFIN and each of inv0's drain and gated rails over the
       whole run.
     - tests/measure.test, measure-17 to measure-18c (H0 and F0 straying in the idle state, unequal values
       in both orders, a missing v(h0) column) and the limit case of input_vgs; the driver's layout labels
       X0, H0 and F0 for the benches' probes. Row input_vgs 1.447 V at worst on the schematic (`signoff run signoff/classe_lv.toml --only spec` on the working tree of commit a1e8a46 with the chain for the logic-level carrier, 2026-12-23).
     - answered
   * - L3
     - vg_pp_v was not a figure of the drive bench, and duty alone passes a gate that barely switches.
     - medium
     - The drive bench prints vg_pp_v; after extraction it is held within 10% of the schematic's.
     - As K2 above.
     - open (K2)
   * - L4
     - ngspice's PULSE takes a 0 to 100% ramp, so a deck passing carrier_edge_ps straight in runs 96 and
       20 ps edges.
     - low
     - The source's ramp is carrier_edge_ps / 0.8, and the pa bench prints rfin_edge_ps.
     - doc/checks.md, section 9: rfin_edge_ps reads 120.0 and 25.0 ps against the parameter; measure-14b
       reads a carrier edge by hand (65.3061 ps).
     - answered

