# classe_lv_drv: the gate driver

The driver takes the carrier at RFIN and drives the switch's gate G through a resonant gate network in
the shunt form. It is built from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd only. Its devices and
their sizes come from design/classe_lv.design through `::alclass::driver::devices`
(tcl/alclass/driver.tcl), which writes netlist/classe_lv_drv.spice, and layout/driver.tcl draws the
cell from the same list. `alclass driver` prints the sizing figures of the record. The sizes were
chosen in the study of section 3, and `alclass chain` (section 6) searches for the smallest chain that
holds row duty by simulation.

## 1. Ports and circuit

The ports are listed below in their order.

| port | function |
|---|---|
| RFIN | carrier from the 50 ohm generator, AC-coupled by Cin into inv0 |
| EN | high transmits; low holds the chain at a rail and GL, and so G, low |
| VDD | supply of the chain and the bias, 1.2 V +-10% |
| VSS | ground |
| GL | the gate inductor's end away from G: the decoupled bias node |
| G | switch gate, fed through Cc from the last inverter |

The chain has four stages, and every transistor of it has fingers of one width (0.5 um).

| stage | devices | role |
|---|---|---|
| inv0 | 8 n and 16 p fingers, a header on ENB and a footer on EN, each twice the stage | self-biased through the rppd Rfb (9.8 kohm) and a pass gate that EN opens; inv0's input IN0 is held near its bias by a keeper (0.15/2 um) while EN is low |
| inv1 | 3 n and 6 p fingers, gated like inv0 | AC-coupled from inv0 by C01 (55 fF) and self-biased by Rfb1 (19.5 kohm); an NMOS on ENB holds its output low while EN is low |
| inv2 | 5 n and 9 p fingers | plain inverter |
| inv3 | 12 n and 6 p fingers | the last stage, its pull-up the weaker device (finding F5), into Cc (0.296 pF) |

inv0 is wide and inv1 small, because a stage at its trip point has no gain at 2.45 GHz at ss 85 C and
VDD 1.08 V when it drives a stage of its own size: an AC analysis of an inverter into its twin gave 0.84
to 0.93 for 1/2 to 4/8 fingers, and an 8/16-finger stage into a 1/2-finger one 2.63
(tests/cases/driver_study/gain.tcl, output gain.txt, on the working tree of commit d986042). inv1 to
inv3 are 1.5 times the chain of the first layouts (2/4, 3/6 and 8/4 fingers), the scale that held row
duty at the most points after extraction (section 6). inv1 is AC-coupled, so that the offset of inv0's output from inv1's trip point does not
stop the chain (it did with inv1 directly coupled, section 3). With EN low the chain rests low, so that
the last stage's first swing after EN rises lifts G rather than pulling it below ground.

L_g (a port pair, the Q = 15 model in every bench) runs from G to GL, and the rppd Rd (44.2 kohm) across
it damps the gate tank. GL is decoupled by the cap_cmim Cb (1.018 pF) and biased from a replica: two
diode-connected sg13_lv_nmos of the switch's finger and length are stacked under a feed from VDD (the
rppd Rr, 25.7 kohm, and a PMOS on ENB), and a follower of two such fingers from the stack's top drives GL
against a diode of two more. GL therefore sits at the replica's voltage, which follows the threshold over
process, temperature and VDD (finding S4), and the follower charges Cb within a few carrier cycles after
EN rises. With EN low the feed stops and two NMOS on ENB pull the stack's top and GL low, so G follows
through L_g.

L_g resonates the switch's gate capacitance in series with Cb, L_g = (1/C_gg + 1/C_b)/omega^2
(`::alclass::driver::l_gate`). For the record's 50 fingers at tt, C_gg is 0.3236 pF and 1/(omega^2 C_gg)
is 13.04 nH, which tests/driver.test (driver-7) holds against a hand calculation; Cb adds 4.22 nH, so
design/classe_lv.params.spice gives l_gate = 17.19 nH.

## 2. Idle and off state

The idle bench (benches/idle.sp) holds EN low with RFIN quiet and reads the supply current from VDD and
VPA at the operating point (row idle_current, VPA x 1.1). The off bench (benches/off.sp) holds EN low while
a 0 dBm carrier runs 40 cycles and reads the output power at 2.45 GHz over cycles 31 to 40 (row
isolation). Both instantiate the driver and switch cells with Step 2's network and the Q = 15 inductors.

The figures below are the largest over the three VDD points of each corner, on the cells' extracted
netlists in `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit d7adb1e
with inv3's output spread over every strip (section 5), which is the committed layout (2026-12-22).
Both rows pass at every corner.

| corner | idle current | limit | output power with EN low | limit |
|---|---|---|---|---|
| tt | 0.958 uA | 5 uA | -114.3 dBm | -40 dBm |
| ff 85 C | 1.674 uA | 5 uA | -106.2 dBm | -40 dBm |
| ff -40 C | 1.614 uA | 5 uA | -104.9 dBm | -40 dBm |
| ss 85 C | 0.609 uA | 5 uA | -102.7 dBm | -40 dBm |

On the schematic the output power with EN low stays under -104 dBm, and the row holds by 62.7 dB. The
first layout (commit 325e4d8) gave -64.4 dBm at worst and the layout of commit 445f12d -73.4 dBm, where
the extracted wiring's coupling set the isolation.

## 3. Gate drive

The drive bench (benches/drive.sp) runs the pa bench's timeline, idle first, and reads the duty of G
above the corner's threshold over cycles 31 to 40 (row duty, at -10 and 0 dBm), the gate's edge, inv0's
input against the rails and the gate oxide over the whole run.

On the schematic, `signoff sim signoff/classe_lv.toml drive --schematic` at commit ff1a64f
(2026-12-22) gave a duty of 50.99 to 53.09% over the 24 points of the row (four corners, three VDD
points, -10 and 0 dBm), the largest at ff 85 C, 1.08 V and 0 dBm. inv0's input stayed within 1.33 V of
either rail and the gate oxide under 1.21 V.

On the cells' extracted netlists the row fails at 3 of the 24 points (the run of section 2): 36.9% at
tt, 1.08 V, -10 dBm, 0% at ss 85 C, 1.08 V, -10 dBm and 40.9% at ss 85 C, 1.08 V, 0 dBm. The other 21
points lie from 45.4 to 50.2%. The row stays pending with these figures. Each layout and chain was run the same
way, and the table gives the points outside 45 to 55% for each.

| layout and chain | points outside | worst points |
|---|---|---|
| commit 325e4d8, the first layout | 17 | |
| commit 445f12d | 12 | 0% at tt 1.08 V -10 dBm, ss 85 C 1.08 V both levels, ss 85 C 1.2 V -10 dBm; 1.6% at ff -40 C 1.08 V -10 dBm |
| commit b79688e, strips joined by a bar (section 5) | 8 | 0% at tt 1.08 V -10 dBm, ss 85 C 1.08 V both levels, ss 85 C 1.2 V -10 dBm |
| commit 96a4c69, Rfb and Rfb1 folded | 6 | 0% at tt 1.08 V and ss 85 C 1.08 V, -10 dBm; 20.1% at ss 85 C 1.08 V 0 dBm |
| the same with inv1 to inv3 at scale 2 | 4 | 0% at ss 85 C 1.08 V -10 dBm |
| the same with scale 1.5 and C01 of 8 um | 3 | 3.6% at ss 85 C 1.08 V -10 dBm |
| commit ff1a64f, scale 1.5 | 3 | 0% at ss 85 C 1.08 V -10 dBm; 39.8% at tt 1.08 V -10 dBm |
| the same with inv3's output spread (committed) | 3 | 0% at ss 85 C 1.08 V -10 dBm; 36.9% at tt 1.08 V -10 dBm |
| the same with inv1 to inv3 at scale 3 (6/12, 10/18, 24/12) | 1 | 31.5% at ss 85 C 1.08 V -10 dBm |

The chain at scale 3 leaves only the start at ss 85 C, 1.08 V, -10 dBm outside, but draws 1.41 mW at ff
85 C, 1.32 V against 0.98 mW (schematic, section 6), which would cost the PAE row about 4 points at its
worst point; the record keeps scale 1.5, with the three points of its row listed as pending. The scales
are relative to the first chain (inv1 2/4, inv2 3/6, inv3 8/4), and the first three rows of the table
used it.

The wiring loads the input stages' nodes beyond their own capacitance (section 5 gives each node's
figure). The start at ss 85 C, 1.08 V and -10 dBm, where an inverter at its trip point has about 70 mV
of gate drive, is the point that no layout or chain tried has reached.

The study below shows how little wiring the input stages can carry. With 4 fF added from each of X0, IN0,
X1, IN1 and X2 to VSS, the chain at ss 85 C, 1.08 V and -10 dBm still switches (duty 54.1%) but has
not settled by cycles 21 to 30 (settle 6.2 dB), and with 8 fF on each it runs at tt and 1.08 V (53.9%)
(points ss_108_w4, tt_108_w4, tt_108_w8 and ff_hot_132_w8 of tests/cases/driver_study/results.txt,
same run). With the first chain (inv1 2/4, inv2 3/6, inv3 8/4) 4 fF stopped the chain at ss 85 C,
1.08 V (commit 0baf14f). At ss 85 C and 1.08 V an inverter at its trip point has about 70 mV of gate
drive, so the chain there has almost no margin for layout wiring.

tests/cases/driver_study/wiring.tcl tries larger chains and a current-biased input stage against the
same wiring, from 0 to 20 fF on each of X0, IN0, X1, IN1 and X2 (`make -C tests/cases/driver_study`,
output tests/cases/driver_study/wiring.txt, at commit ff1a64f, 2026-12-22). The chains x2 to x4 scale
inv1 to inv3 of the first chain by 2 to 3, and x3 and x4 inv0, Cin and C01 as well, each with its
headers and footers. In the chain classab, inv0's PMOS gate is AC-coupled from RFIN and biased from a
PMOS mirror whose reference is an rppd switched by EN, so that inv0 draws a set current (about 90 uA at
ss 85 C, 1.08 V) instead of its trip-point current, with the stages after it as in x3. The table gives
the largest wiring at which every one of the points ss 85 C 1.08 V at -10 and 0 dBm and tt 1.08 V at
-10 dBm keeps the duty within 45 to 55%, and the VDD power at ff 85 C, 1.32 V, -10 dBm with no wiring.

| chain | wiring held | first failure | VDD power at ff 85 C, 1.32 V |
|---|---|---|---|
| first | under 3 fF | 28.3% at ss 85 C, 1.08 V, -10 dBm with 3 fF | 0.841 mW |
| x2 | 3 fF | 40.4% at ss 85 C, 1.08 V, -10 dBm with 6 fF | 1.017 mW |
| x3 | 10 fF | 28.7% at ss 85 C, 1.08 V, -10 dBm with 20 fF | 1.438 mW |
| x4 | 10 fF | 8.0% at ss 85 C, 1.08 V, -10 dBm with 20 fF | 1.932 mW |
| classab | 20 fF | none up to 20 fF | 1.392 mW |

A larger inv0 loads IN0 through Cin, so x4 holds no more wiring than x3 for 0.5 mW more. The
current-biased inv0 holds all 20 fF, but with the larger stages after it the chain draws 2.5 times the
budget of section 4. The chains that hold the committed layout's wiring (7.6 to 19.4 fF, section 5)
draw 1.4 mW or more, and those within 0.2 mW of the committed chain's power hold 3 fF. Row duty after
extraction within the power budget therefore needs both a layout whose input nodes carry a few fF (each
stage's PMOS over its NMOS with the drains joined across a gap of a few um, instead of the channel that
each stub now crosses) and input stages whose current is set by a bias rather than by their trip point.
Neither is built yet.

The chain's start at ss 85 C, VDD 1.08 V and -10 dBm was run with 10 mismatch samples (`signoff sim
signoff/classe_lv.toml drive --schematic --corner ss_hot --samples 10 --at vdd=1.08 --at pin_dbm=-10` at
commit ff1a64f, 2026-12-22, signoff's fixed seeds). Every sample switched, with the duty from 52.59 to
53.18% (sigma 0.16 points) and the gate oxide from 0.907 to 0.932 V.

tests/cases/driver_study runs the committed driver with the switch cell, Step 2's network and the pa
bench's timeline at 11 points (`make -C tests/cases/driver_study` at commit ff1a64f, 2026-12-22; the
output is tests/cases/driver_study/results.txt). Its figures at the points that bound the rows are
listed below. The turn-on and the PAE are those of Step 2's network on the transistor, which Step 3
retunes (finding F2), so they say nothing yet about the tuned block.

| point | duty | settle | vgox | PAE | turn-on | VDD power |
|---|---|---|---|---|---|---|
| ss 85 C, 1.08 V, -10 dBm | 53.1% | 0.02 dB | 0.92 V | 29.2% | 32.5% | 0.227 mW |
| ss 85 C, 1.08 V, 0 dBm | 52.7% | 0.01 dB | 0.93 V | | 32.1% | 0.288 mW |
| ff 85 C, 1.08 V, -10 dBm | 53.1% | 0.00 dB | 1.03 V | 26.3% | 31.1% | 0.462 mW |
| ff 85 C, 1.32 V, -10 dBm | 52.4% | 0.00 dB | 1.21 V | 28.2% | 21.3% | 0.978 mW |
| start-up, ff 85 C, 1.32 V, 0 dBm, VPA 0.385 V, DC-lossless feed | 53.0% | | 1.368 V | | | |
| start-up, ff -40 C, 1.32 V, 0 dBm, VPA 0.385 V, DC-lossless feed | 51.8% | | 1.339 V | | | |

The gate oxide at start-up stays under the tuning bound of 1.5675 V (0.95 x 1.65 V, finding S3) with
the damping Rd and no further soft start: the bias on GL rises over the first cycles after EN, and the
chain's first swing lifts G from ground. The largest figure falls at ff 85 C.

The same start-up was run through signoff's drive bench under the conditions of the driver issue
(`signoff sim signoff/classe_lv.toml drive --corner C --at pin_dbm=0 --at vdd=1.32 --at pa_scale=1.1
--at feed_rdc_frac=0`, with and without --schematic, at commit ff1a64f, 2026-12-22). The bench's
vgox_v is the largest gate oxide voltage over the whole run from idle.

| corner | netlists | vgox | duty |
|---|---|---|---|
| ff 85 C | schematic | 1.364 V | 52.9% |
| ff 85 C | extracted cells | 0.932 V | 50.6% |
| ff -40 C | schematic | 1.336 V | 51.7% |
| ff -40 C | extracted cells | 0.907 V | 48.8% |

The extracted chain drives G with a smaller swing, so the schematic bounds the gate oxide at start-up.

Earlier forms of the circuit were run by the same study at commit c2e4b05. With inv1 directly coupled and
the chain resting high, the chain did not switch at ss 85 C and 1.08 V (duty 0%). With inv1 AC-coupled it
reached 30.3%, and with inv0 and inv1 doubled 44.5%; in those forms the replica's feed alone charged Cb,
with no follower.

## 4. VDD power by stage

tests/cases/driver_study/power.tcl gives each group of the driver its own supply and reads the power over
cycles 31 to 40, with the carrier at -10 dBm and, for the standing part, with EN high and RFIN quiet (same
run as section 3; the output is tests/cases/driver_study/power.txt). The table gives the power in uW.

| point | inv0 | inv1 | inv2 | inv3 | bias | total | standing | Pout |
|---|---|---|---|---|---|---|---|---|
| ss 85 C, 1.08 V | 40.8 | 35.6 | 55.5 | 40.1 | 54.2 | 226.7 | 88.6 | 727.4 |
| ss 85 C, 1.32 V | 118.0 | 86.1 | 84.4 | 171.8 | 121.1 | 582.4 | 379.2 | 1045.3 |
| ff 85 C, 1.08 V | 102.3 | 63.4 | 60.8 | 116.1 | 118.7 | 462.1 | 353.9 | 795.4 |
| ff 85 C, 1.32 V | 276.2 | 107.3 | 94.7 | 264.4 | 234.2 | 978.4 | 984.7 | 1094.0 |

At the worst PAE point, ff 85 C and 1.32 V, the driver draws 0.98 mW against 1.09 mW out, over the half
of the output power that the driver issue sets as its budget (0.55 mW); the chain of the first layouts
drew 0.84 mW there. Most of it is standing current: inv0 at its trip point, inv2 and inv3 at theirs
when the carrier is quiet, and the bias follower, which the gate tank's ripple on GL drives harder than
its quiescent current. Plain inverter drive of the same gate would spend C_gg VDD^2 f0 = 0.3417 pF x
1.32^2 x 2.45 GHz = 1.46 mW at that corner, and the tank itself loses 103 uW (doc/checks.md, section
8). The budget is not met and stays listed in doc/misses.md.

A follower and load of one finger each (drv_buffer_ratio 1) drew 0.87 mW at that point in a scratch run
on the schematic that was not kept. On the extracted cells (`signoff run signoff/classe_lv.toml --only
spec` on the working tree of commit 1c0a7be with drv_buffer_ratio 1, 2026-12-22) it added a fourth
point outside row duty (44.1% at ss 85 C, 1.2 V, -10 dBm) and lowered the others, so the record keeps
two fingers.

## 5. Layout

layout/driver.tcl draws the cell in Magic from the device list, 119.1 x 27.7 um (3295 um2): Cb at the
left, the stages in columns with each stage's PMOS over its NMOS and a channel of Metal4 tracks between
the rows, the header and footer nodes strapped in Metal2 outside the channel, the resistors under the
channel, Cin and C01 above the PMOS row beside inv0 and inv1, and Cc at the right, where G leaves on a
Metal2 spine for the switch. inv3's output runs on a 1 um Metal4 track into Cc.

Two rules keep the input stages' wiring short. Where a transistor carries one net to the channel beside
a rail or a strapped net, its strips of that net meet on a bar at their via stacks (Metal3 in the N row,
Metal4 in the P row), and only the middle strip goes on to the channel. inv3's output X3 is the
exception: its peak current into Cc (about 8 mA for 0.3 pF and a 1.3 V edge of 50 ps) keeps a stub on
every strip. Rfb and Rfb1 are each drawn as
two rppd halves of whole um (a half-um length extracts short) in adjacent rows, joined at their right
ends, so that both nets' ends lie beside their stubs and no track runs the resistor's length; LVS
merges the halves. The table gives each node's capacitance in signoff's rc extraction, all of it to
other nets, for the first layout, the layout before these rules and the committed one (with the chain
of section 1).

| node | commit 325e4d8 | commit 445f12d | committed |
|---|---|---|---|
| X0 | 60.8 fF | 17.2 fF | 10.8 fF |
| IN0 | 33.1 fF | 24.0 fF | 19.4 fF |
| X1 | 34.7 fF | 19.2 fF | 12.0 fF |
| IN1 | 15.3 fF | 13.2 fF | 7.6 fF |
| X2 | 12.6 fF | 12.5 fF | 12.9 fF |

 EXTBlock (111/0) is written over each
rppd through Magic's MASKHINTS property. drc, lvs and pex pass in CI's `signoff run`.

## 6. Chain sizing

`alclass chain` sizes the chain by simulation. inv1 to inv3 grow with the switch's gate load (C_gg
at tt times its fingers, over the record's own) and with a scale of 1, 1.5, 2 and 3 in turn, rounded up
to whole fingers; inv0 is held, because its gates load Cin. For each scale, smallest first, it runs
tcl/alclass/drive.sp (the drive bench's timeline with the switch cell and Step 2's network) at the 24
points of row duty, with a cap_cmim of the record's wiring allowance drv_wiring_ff from each of X0, IN0,
X1, IN1 and X2 to VSS. The first scale whose duty lies within the row's 45 to 55% at every point is
chosen and its keys are printed. When none holds, the command fails and names each scale's misses.

The allowance is 12.1 fF, the mean of the five nodes' wiring in signoff's extraction of the committed
layout (section 5). The results below are from `alclass chain` and `alclass chain --wiring 0` at commit
ff1a64f (2026-12-22), with the record's chain as scale 1. The power is the VDD power at ff 85 C, 1.32 V
and -10 dBm with the allowance.

| scale | inv1 to inv3 (n/p fingers) | with 12.1 fF | power |
|---|---|---|---|
| 1 | 3/6, 5/9, 12/6 | 14.1% at ss 85 C, 1.08 V, -10 dBm | 1.062 mW |
| 1.5 | 5/9, 8/14, 18/9 | 13.3% at ss 85 C, 1.08 V, -10 dBm | 1.259 mW |
| 2 | 6/12, 10/18, 24/12 | every point within (50.33 to 53.88%), chosen | 1.408 mW |

With no wiring the record's chain holds every point (50.99 to 53.09%) at 0.977 mW and is chosen. With
the allowance the command chooses scale 2, three times the first chain. On the extracted layout that
chain still fails at ss 85 C, 1.08 V, -10 dBm (section 3), because the lumped allowance leaves out the
couplings between a stage's input and output and the larger stages' own wiring, and the record keeps
the chain of scale 1.5 for the PAE row. The chain's figures are compared with a second simulation in
doc/checks.md, section 9.

## 7. Not built yet

| part | state |
|---|---|
| sizing of the rest by simulation (the VDD power budget, the input stages' least standing current, inv0 and Rfb for the bias to settle in 20 cycles, Cin for -10 dBm at ss 85 C) | not built; `alclass chain` sizes inv1 to inv3 only (section 6), and the record holds the other sizes of section 3 |
| the VDD power budget of half the output power at the worst PAE point | not met: 0.98 mW against 0.55 mW (section 4) |
| a soft start as a circuit of its own | not built; the start-up's gate oxide holds without it (section 3) |
| row duty after extraction | not met at 3 of 24 points (0% at ss 85 C, 1.08 V, -10 dBm): the layout's 7.6 to 19.4 fF on the input stages' nodes stops the chain's start there, and no larger chain or current-biased inv0 tried holds that wiring within the power budget (section 3); a layout with a few fF on those nodes and bias-set input stages are both needed |
