# Listed misses

Test cases that fail, and weaknesses found by a probe or by reasoning, kept here until mended. None of
them fails CI; each names where it shows. A mended one is removed with the change that mends it.

| what | where it shows | since |
|---|---|---|
| The size record's switch (50 fingers of 5 um, from the plan's feasibility deck) fails the on-resistance check at Step 1's R_opt of 30.35 ohm: 3.644 ohm at ss 85 C against 3.035 ohm. About 61 fingers would hold it. Step 3, which chooses the width, is not built yet. | design/step1.txt (width_pass = 0); tests/step1.test, step1-4 | the Step 1 issue |
| The band stand-in at the 3 ps step took 50.7 s in one run, 0.7 s over the 50 s cap of a band run (36.0 s in the run at commit d63013c; timings vary by up to 30% with the machine's load). The real band bench must be lighter than the stand-in or keep within the cap by its own measure. | doc/ci-budget.md; tests/cases/standin | the switch-cell issue |

No test case fails at present (`tclsh tests/all.tcl`: every test passes).
