# alclass

alclass sizes a 2.45 GHz class-E transmit driver, `classe_lv`, on IHP SG13G2 from equations a designer can
audit, draws it in Magic Tcl and hands it to sign-off. It is written for an RF lab building an active RFID
tag whose driver shares one SG13G2 die with a wake-up receiver. The method follows "A Monolithic X-band
Class-E Power Amplifier" (Tayrani), section II, Steps 1 and 2; the plan and its readings are in the
project's architecture notes, the locked specification in `signoff/classe_lv.limits.toml`.

What this release holds: the size record (`design/classe_lv.design`, the initial sizes from the plan's
feasibility deck), the schematic and the Magic layout of the switch cell `classe_lv_sw` (the class-E switch,
50 fingers of sg13_lv_nmos, with its shunt cap_cmim Csh), the sign-off wiring with three layout faults, and
the CI time budget (`docs/ci-budget.md`). Everything not built or not met yet is listed in `signoff/pending`.

## The two commands

    make          the main job: netlists and layouts from the size record, then one whole sign-off run
    make test     the tests (tclsh tests/all.tcl, last line 'N passed, N failed'), the same build and the
                  same single sign-off run; this is what CI (.ci/run) calls

Other targets: `make netlist` (build/netlist/classe_lv_sw.spice), `make views` (renews the committed
netlist/classe_lv_sw.spice from it), `make layout` (build/gds/classe_lv_sw.gds), `make signoff`.
Both the netlist and the layout commands refuse any kit but ihp-sg13g2 (`make netlist KIT=nokit` fails).

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off, and the project neither
wraps nor tests its checks. `signoff run signoff/classe_lv.toml` judges the whole block; only a last line
`SIGNOFF PASS` is signed off. While rows stay in `signoff/pending` a run ends `SIGNOFF OPEN` at best, and
no release is cut.

## Tools it uses

All are on the `chip` machine kind; `.ci/run` installs the Debian packages it needs and stops with a clear
message when a machine tool is missing.

| tool | for |
|---|---|
| tclsh 8.6 with tcltest (Debian tcl8.6) | bin/alclass, the package in tcl/alclass, the tests |
| Magic 8.3 with the kit's rc file and device generators | layout/switch.tcl, layout/build.tcl |
| the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2) | devices, models, rules |
| Python with the klayout module ($PYTHON_EXE, else python3) | tests/check/gates.py reads a GDS back |
| ngspice 45 | the CI budget's stand-in decks (tests/cases/standin) |
| signoff | DRC, LVS, extraction, the specification and the faults |
| make, patch, rsync, bc | the build, the faults' patches, the lock copy, the stand-in timings |

ngspice on this kit runs with PDK=ihp-sg13g2 and the kit's .spiceinit beside each deck; the machine's
environment sets PDK=sky130A, so every run sets it.

## Layout of the repository

    bin/alclass            the command line (tclsh): netlist, layout
    tcl/alclass/           record.tcl (the size record), kit.tcl, netlist.tcl, pkgIndex.tcl
    design/                classe_lv.design, the size record
    layout/                switch.tcl (the switch cell), build.tcl (Magic's entry point)
    netlist/               classe_lv_sw.spice, generated from the record
    signoff/               classe_lv.toml, the locked limits copy, pending
    docs/                  ci-budget.md (CI's time table), review.md (the review findings and what answers
                           them), misses.md (failing cases and known weaknesses)
    tests/                 all.tcl and *.test (tcltest); cases/ (inputs written here: records, runner
                           cases, the CI budget's stand-in decks, the second review's case decks),
                           faults/ (deliberate test bugs), check/ (helpers that read built files)

Two sets of decks are run by hand, not by CI: `make -C tests/cases/standin` (the CI budget's timings) and
`make -C tests/cases/review2` (the second review's cases); each writes its runs under build/.

The lock copy is refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root;
`signoff/pending` started as the locked list and only drops or narrows rows.
