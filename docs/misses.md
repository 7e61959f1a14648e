# Listed misses

Test cases that fail, and weaknesses found by a probe or by reasoning, kept here until mended. None of
them fails CI; each names where it shows. A mended one is removed with the change that mends it.

| what | where it shows | since |
|---|---|---|
| The band stand-in at the 3 ps step took 50.7 s in one run, 0.7 s over the 50 s cap of a band run (36.0 s in the run at commit d63013c; timings vary by up to 30% with the machine's load). The real band bench must be lighter than the stand-in or keep within the cap by its own measure. | docs/ci-budget.md; tests/cases/standin | the switch-cell issue |

No test case fails at present (`tclsh tests/all.tcl`: every test passes).
