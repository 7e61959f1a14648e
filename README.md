# alclass

alclass sizes a 2.45 GHz class-E transmit driver, `classe_lv`, on IHP SG13G2 from equations a designer can
audit, draws it in Magic Tcl and hands it to sign-off. It is written for an RF lab building an active RFID
tag whose driver shares one SG13G2 die with a wake-up receiver. The method follows "A Monolithic X-band
Class-E Power Amplifier" (Tayrani), section II, Steps 1 and 2. The locked specification is
`signoff/classe_lv.limits.toml`, and the design targets that the tool sizes for are `design/spec.tcl`.

## 1. What this release holds

The release contains the following parts. Everything not built or not met yet is listed in
`signoff/pending`.

| part | files | made by |
|---|---|---|
| design targets | design/spec.tcl | written here; held to the lock by tests/check/spec_lock.py |
| Step 0, the switch finger's figures at the four corners | design/device_lv_nmos.csv | `alclass characterise` |
| Step 1, the closed-form network, the first drain supply and the width checks | design/step1.txt | `alclass step1` |
| Step 2, the network tuned with a 1 ohm switch, k_pk and the drain supply VPA | design/step2.txt | `alclass step2` |
| measurement: every figure of the specification from ngspice `wrdata` files | tcl/alclass/measure.tcl, benches/post.tcl | written here |
| inductors of Q = 15 at 2.45 GHz (series, and feed with its own DC resistance) | models/inductor_q15.spice | written here |
| Step 3, the switch's width swept, Csh, L_s and the gate bias tuned on the transistor-level block, VPA again, the margins | design/size.txt, and Csh's and Rr's sizes in design/classe_lv.design | `alclass size` (about 40 minutes on 6 cores; not run by CI) |
| size record (the switch's width from the plan's feasibility deck, the driver's sizes from its study) | design/classe_lv.design | written here, Step 3's keys by `alclass size` |
| the whole block `classe_lv`: the driver and switch cells with Cb and Cp | netlist/classe_lv.spice | `alclass netlist --cell classe_lv` |
| switch cell `classe_lv_sw`: 50 fingers of sg13_lv_nmos with its shunt cap_cmim Csh | netlist/classe_lv_sw.spice, layout/switch.tcl | `alclass netlist`, `alclass layout` |
| gate driver `classe_lv_drv`: EN-gated input inverter, tapered chain, replica-biased resonant gate | netlist/classe_lv_drv.spice, tcl/alclass/driver.tcl, layout/driver.tcl | `alclass netlist --cell classe_lv_drv`, `alclass layout --cell classe_lv_drv` |
| the driver's sizing figures (the taper, gate load, L_g, replica, parts) | printed | `alclass driver` |
| G's swing after extraction against the schematic's at each drive run (fails past 10%) | printed | `alclass vgpp` |
| the benches' parameters: Step 3's VPA and L_s, Step 2's network, L_g | design/classe_lv.params.spice | `alclass params` |
| idle, off and drive benches of the driver and switch cells, with Cb and Cp as cap_cmim | benches/idle.sp, benches/off.sp, benches/drive.sp | written here |
| pa, band and quiet benches of the whole block, judged on its schematic until it is laid out | benches/pa.sp, benches/band.sp, benches/quiet.sp | written here |
| modes bench: the drain's and the gate's impedance at the quiet bias, the quiet row's second check | benches/modes.sp | written here |
| sign-off wiring with three layout faults | signoff/classe_lv.toml, tests/faults | written here |
| the pa bench at the crossings of the corners' ranges | doc/crossings.md, signoff/classe_lv_crossings.toml | `make crossings` (outside CI) |

The method and its readings of the paper are in doc/method.md, the second checks of every figure in
doc/checks.md, the review table in doc/design_review.rst and CI's time table in doc/ci-budget.md.

The block's ports are listed below in their order.

| port | direction | function |
|---|---|---|
| RFIN | in | the tag synthesiser's carrier at logic level: 0 to VDD, 2.45 GHz, 50% duty, 10 to 90% edges of 25 to 120 ps; at most 10 fF of load (row input_cap) |
| EN | in | high transmits; low power-gates inv0, holds the chain at its rails and G low (idle) |
| VDD | supply | driver and bias, 1.2 V +-10% |
| VSS | ground | one ground for driver and switch |
| GL | inout | the gate inductor L_g's end away from G: the decoupled bias node |
| G | inout | switch gate, the other end of L_g |
| DRAIN | inout | switch drain; the feed inductor from VPA and the series inductor L_s attach here |
| LX | inout | far end of L_s |
| OUT | out | into the 50 ohm load |

A lab set-up that has only a 50 ohm signal generator drives RFIN through a bias tee that holds its mean
at VDD/2, with an open-circuit amplitude of VDD/2 (RFIN's few fF barely load a 50 ohm source at 2.45
GHz). Such a sine has a 10 to 90% time of 120 ps, the slow end of the carrier's range at which the
efficiency rows are specified. The benches drive RFIN with the logic-level carrier only, and no bench
runs a sine through a bias tee.

## 2. Commands

The two main commands are these.

    make          the main job: Steps 0 to 3 into build/design, netlists and layouts, then one whole
                  sign-off run
    make test     the tests (tclsh tests/all.tcl, last line 'N passed, N failed'), then the same build and
                  the same single sign-off run; this is what CI (.ci/run) calls

Other targets:

| target | writes |
|---|---|
| `make characterise` | build/design/device_lv_nmos.csv (ngspice, one run a corner, in parallel up to the core count) |
| `make step1` | build/design/step1.txt |
| `make step2` | build/design/step2.txt (at most 1,000 ngspice runs, one at a time, about two minutes; a progress line on stderr every 50 runs) |
| `make size` | build/design/size.txt and build/design/classe_lv.design (Step 3: about 700 pa runs, in parallel up to the core count) |
| `make size-views` | renews the committed design/size.txt and design/classe_lv.design from build/ |
| `make params` | build/design/classe_lv.params.spice (the benches' parameters, from Step 2 and the committed design/size.txt) |
| `make netlist` | build/netlist/classe_lv_sw.spice, classe_lv_drv.spice and classe_lv.spice |
| `make layout` | build/gds/classe_lv_sw.gds and build/gds/classe_lv_drv.gds |
| `make views` | renews the committed netlists, design/device_lv_nmos.csv, design/step1.txt, design/step2.txt and design/classe_lv.params.spice from build/ |
| `make signoff` | one whole `signoff run signoff/classe_lv.toml` |
| `make crossings` | doc/crossings.md: the pa bench once at each crossing of the corners' ranges, on the schematic (signoff/classe_lv_crossings.toml, signoff/crossings.py) |

`tclsh bin/alclass --help` lists the tool's commands and options. Every command refuses any kit but
ihp-sg13g2 before it writes anything (`make netlist KIT=nokit` fails). Each ngspice run of the tool goes in
its own folder under build/run, with the kit's .spiceinit beside its deck, PDK=ihp-sg13g2 and one thread.

## 3. Sign-off

The project needs the machine's `signoff` command. It is the project's sign-off, and the project neither
wraps nor tests its checks. `signoff run signoff/classe_lv.toml` judges the whole block, and only a last
line `SIGNOFF PASS` is signed off. While rows stay in `signoff/pending` a run ends `SIGNOFF OPEN` at best,
and no release is cut. Its `rebuilt` check holds each committed generated file (the netlist, the device
table and the Step 1 and Step 2 records) equal to the one that `make test` has just made from source.

The layout tests draw the switch from other records as well. `signoff/classe_lv_sw_case.toml` serves
them: for each record that draws, tests/layout.test builds its netlist and layout into build/case/NAME and
runs `signoff run signoff/classe_lv_sw_case.toml -D case=NAME --only drc,lvs`. Such a run ends
`SIGNOFF PARTIAL`, and the record's test passes when its drc and lvs lines read PASS.

## 4. Tools it uses

All tools are on the `chip` machine kind. `.ci/run` installs the Debian and Python packages it needs and
stops with a clear message when a machine tool is missing.

| tool | for |
|---|---|
| tclsh 8.6 with tcltest (Debian tcl8.6) | bin/alclass, the package in tcl/alclass, benches/post.tcl, the tests |
| tcllib (Debian tcllib), math::optimize | Step 2's Nelder-Mead search |
| ngspice 45 | Step 0's device runs, Step 2's runs and the tests' second simulations |
| Magic 8.3 with the kit's rc file and device generators | layout/switch.tcl, layout/build.tcl |
| the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2) | devices, models, rules |
| python3 (3.11, with tomllib) and sympy | tests/check/step1_sympy.py, tests/check/spec_lock.py |
| signoff | DRC, LVS, extraction, the specification, rebuilt views and the faults |
| make, patch, rsync, bc | the build, the faults' patches, the lock copy, the stand-in timings |

## 5. Layout of the repository

The repository is organised as follows.

    bin/alclass            the command line (tclsh): characterise, step1, step2, driver, vgpp, size,
                           params, netlist, layout
    tcl/alclass/           spice.tcl (ngspice runs), spec.tcl (the targets' reader), supply.tcl, device.tcl
                           (Step 0), step1.tcl, step2.tcl with its deck step2.sp, measure.tcl, record.tcl
                           (the size record), kit.tcl, netlist.tcl, driver.tcl, size.tcl (Step 3)
    benches/               pa.sp, band.sp, quiet.sp, modes.sp, idle.sp, off.sp, drive.sp, and post.tcl, the
                           benches' post script
    models/                inductor_q15.spice
    design/                spec.tcl, classe_lv.design, and the generated device_lv_nmos.csv, step1.txt,
                           step2.txt, size.txt and classe_lv.params.spice
    layout/                switch.tcl (the switch cell), build.tcl (Magic's entry point)
    netlist/               classe_lv_sw.spice, classe_lv_drv.spice and classe_lv.spice, generated from the
                           record
    signoff/               classe_lv.toml, classe_lv_sw_case.toml (the layout tests' records), the
                           locked limits copy, pending, classe_lv_crossings.toml and crossings.py
                           (`make crossings`)
    doc/                   method.md, checks.md, design_review.rst, ci-budget.md, misses.md, driver.md,
                           crossings.md
    tests/                 all.tcl and *.test (tcltest); cases/ (inputs written here), faults/ (deliberate
                           test bugs), check/ (Python and Tcl helpers that read built files)

Six sets of decks are run by hand and not by CI: `make -C tests/cases/standin` (the CI budget's
stand-in timings), `make -C tests/cases/review2` (the second review's cases), `make -C
tests/cases/step2_trials` (Step 2's recorded trials of its variables, about 20 minutes), `make -C
tests/cases/quiet_ring` (the quiet bench's ringing against the modes bench, doc/checks.md, section 11)
and `make -C tests/cases/bench_times` (each bench's run time on the schematic and on the extracted cells,
doc/ci-budget.md). `tclsh tests/cases/standin_drv/standin.tcl` runs the pa bench with the driver's
extraction and the switch's schematic (doc/driver.md, section 6). Each writes its runs under build/;
the last two start from the folders of `signoff run signoff/classe_lv.toml --only spec`. The driver study
of the earlier class-A input stage (tests/cases/driver_study) is kept at commit a1e8a46 only, because its
scripts do not run on the present driver (doc/driver.md, section 8).

The lock copy is refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.
`signoff/pending` started as the locked list and only drops or narrows rows.

## 6. The switch cell classe_lv_sw

The cell holds the class-E switch, one sg13_lv_nmos of the record's fingers drawn by the kit's generator
with its substrate ring, and its shunt capacitance Csh, one cap_cmim (guard 0). Its ports are listed
below in their order.

| port | layer | function |
|---|---|---|
| D | Metal3 drain bus above the device | switch drain; Csh's top plate is led to it in TopMetal1 |
| G | Metal2 spine left of the device | switch gate, joined to the generator's top and bottom gate bars |
| VSS | Metal3 source bus below the device | source, substrate ring and Csh's bottom plate (Metal5) |

The buses are as wide as the peak drain current of the record (switch_ipk_ma) needs at 2 mA per um of
Metal3 (SG13G2 Process Specification, section 2.15), and never under 2 um.

## 7. Benches' post script

`tclsh benches/post.tcl BENCH` (pa, band, quiet, modes, drive, idle or off) runs after a sign-off bench,
from the project's root. It reads the bench's `wrdata` file in SIGNOFF_DIR (BENCH.dat; the band bench
writes band_F.dat for F in 2.30, 2.375, 2.45, 2.525 and 2.60 GHz, the modes bench modes_drain.dat and
modes_gate.dat) and the switch's threshold of SIGNOFF_CORNER from design/device_lv_nmos.csv. It prints
`name = value` lines and `note:` lines, and exits 1 with a message naming the file on any error. The files
must be written with `set wr_singlescale` and `set wr_vecnames`, and the columns are v(drain), v(g),
v(out), v(rfin), i(vrf) (the carrier source's current), v(vpa), i(vpa), v(vdd) and i(vdd). The pa and
drive benches probe inv0's drain and gated rails inside the driver as v(xpa.xdrv.x0), v(xpa.xdrv.h0) and
v(xpa.xdrv.f0) (v(xdrv.x0) and so on in the drive bench); the driver's layout labels X0, H0 and F0.

The benches' timelines are these. RFIN is driven by a PULSE source from 0 to VDD with 50% duty and ramps
of carrier_edge_ps / 0.8, so its 10 to 90% edge is carrier_edge_ps. The pa, band and drive benches run
the carrier through 2 idle periods (EN low), raise EN a quarter period after the third rising edge, run
40 carrier cycles and stop the carrier and EN together, and 4 more periods follow. The off bench holds EN
low throughout while the carrier runs. The quiet bench raises EN in the same way, runs the carrier for 5
cycles with 25 ps edges and then rests RFIN low with EN still high, and 40 more periods follow. Cycles
are counted from the end of the idle periods. The figures the post script prints are listed below by
bench.

| bench | figures |
|---|---|
| pa | pout_dbm, drain_eff_pct, pae_pct (Pin is VDD f0 times the charge per cycle that the carrier source delivers into RFIN), cin_ff (Pin / (VDD^2 f0)), rfin_edge_ps (printed, no row), vpk_v, von_pct, settle_db, settle_von_pct, vgs_in_v (RFIN against inv0's drain and gated rails), vgox_v, h2_dbc, lock_pct, and ivpa_ma (the drain supply's mean current over cycles 31 to 40, no row) |
| band | pout_dbm at each frequency and pout_span_db |
| quiet | vd_pp_mv over periods 31 to 40 after the carrier stops |
| modes | each mode of the drain's and the gate's impedance (frequency and Q, from the half-power width), and the least damped one (least f/Q) with its decay over 30 periods (no row; `signoff sim` runs it, and tests/benches.test at the quiet row's points) |
| drive | edge_ps, vg_pp_v (G's peak-to-peak swing over cycles 31 to 40), duty_pct, vgs_in_v, vgox_v |
| idle | i_ua |
| off | pout_dbm |

