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
| inv0 | 16 n and 32 p fingers, a header on ENB and a footer on EN, each twice the stage | self-biased through the rppd Rfb (9.8 kohm) and a pass gate that EN opens; its PMOS gate PG0 is biased from a mirror (below); inv0's input IN0 is held near its bias by a keeper (0.15/2 um) while EN is low |
| inv1 | 6 n and 12 p fingers, gated like inv0 | AC-coupled from inv0 by C01 (97 fF) and self-biased by Rfb1 (19.5 kohm); an NMOS on ENB holds its output low while EN is low |
| inv2 | 5 n and 9 p fingers | plain inverter |
| inv3 | 12 n and 9 p fingers | the last stage, its pull-up the weaker device (finding F5), into Cc (0.296 pF) |

inv0's PMOS does not share the NMOS's gate. Its gate PG0 takes the carrier from RFIN through the
cap_cmim Cpg (96 fF) and its bias through the rppd Rpg (19.5 kohm) from PB, the gate of a
diode-connected PMOS of 11 fingers (Mpb) whose current the rppd Rpb (9.8 kohm) to an NMOS on EN sets. inv0
therefore draws about 32/11 times Mpb's current instead of its trip-point current, which at ss 85 C and
1.08 V leaves its devices about 70 mV of gate drive and grows fivefold to ff 85 C and 1.32 V; the
self-bias through Rfb then sets IN0 where the NMOS carries that current. With EN low the reference stops,
and PB, PG0 and so the PMOS rise to VDD.

inv0 is wide and inv1 small, because a stage at its trip point has no gain at 2.45 GHz at ss 85 C and
VDD 1.08 V when it drives a stage of its own size: an AC analysis of an inverter into its twin gave 0.84
to 0.93 for 1/2 to 4/8 fingers, and an 8/16-finger stage into a 1/2-finger one 2.63
(tests/cases/driver_study/gain.tcl, output gain.txt, on the working tree of commit d986042). inv2 and
inv3 are 1.5 times the chain of the first layouts (3/6 and 8/4 fingers), the scale that held row duty at
the most points after extraction, with inv3's pull-up raised from 6 to 9 fingers, which raised G's swing
at VDD 1.08 V (section 3). inv0 (16/32 fingers with Mpb of 11), inv1 (6/12) and C01 (8 um) are twice or
more the earlier 8/16 with Mpb of 8, 3/6 and 6 um: on the extracted cells inv1 passed on only 0.62 of its
input's swing at ss 85 C, VDD 1.08 V, and these sizes start the chain there in each of 10 mismatch
samples (section 3). inv1 is AC-coupled, so that the offset of inv0's output from inv1's trip point does not
stop the chain (it did with inv1 directly coupled, section 3). With EN low the chain rests low, so that
the last stage's first swing after EN rises lifts G rather than pulling it below ground.

L_g (a port pair, the Q = 15 model in every bench) runs from G to GL, and the rppd Rd (6 um, 3.08 kohm)
across it damps the gate tank. GL is decoupled by the cap_cmim Cb, nine plates of 23.4 um (7.43 pF),
and by the cap_cmim Cr, four plates of 25 by 30 um (4.52 pF), which the NMOS Mrn (16 fingers of the
switch's 5 um) joins to GL while EN is high. The kit draws a cap_cmim of at most 30 um a side, so both
are arrays, their plates joined in the layout. While EN is low the PMOS Mrp holds Cr at VDD, and when EN
rises Cr shares its charge with Cb, so GL starts within one carrier cycle at VDD Cr/(Cr + Cb), near its
bias (section 7). GL is biased from a replica: two
diode-connected sg13_lv_nmos of the switch's finger and length are stacked under a feed from VDD (the
rppd Rr and a PMOS on ENB), and a follower of two such fingers from the stack's top drives GL against a
diode of two more. Step 3 (`alclass size`, doc/method.md, section 8) sets the gate bias through Rr's
length: 15.585 um (8.0 kohm) in the record, down from the 50 um (25.7 kohm) of the driver study. The
figures of sections 2 to 6 were run with Rr of 50 um, Csh of 0.656 pF, L_s of 5.326 nH and VPA 0.35 V,
before Step 3. GL therefore sits at the replica's voltage, which follows the threshold over
process, temperature and VDD (finding S4), and the follower charges Cb within a few carrier cycles after
EN rises. With EN low the feed stops and two NMOS on ENB pull the stack's top and GL low, so G follows
through L_g.

L_g resonates the switch's gate capacitance and the wiring on G in series with GL's decoupling,
L_g = (1/(C_gg + C_w) + 1/C_b)/omega^2 with C_b = Cb + Cr (`::alclass::driver::l_gate`, `gate_wiring` and
`bias_c`). For the record's 50 fingers at tt, C_gg is 0.3236 pF and 1/(omega^2 C_gg) is 13.04 nH, which
tests/driver.test (driver-7) holds against a hand calculation. C_w is the record's gate_wiring_ff, 49.5
fF: every capacitor on G in signoff's extraction of the two cells (31.0 fF to VSS and 9.5 fF to D in the
switch cell, 8.9 fF in the driver), counted whole. With it and Cb and Cr's 0.353 nH,
design/classe_lv.params.spice gives l_gate = 11.67 nH (driver-15 and driver-31 by hand), against 13.4 nH
for C_gg alone. On the schematic, which has no wiring on G, the gate tank is therefore tuned about 7%
above 2.45 GHz; the schematic's rows are stand-ins until the block is laid out (signoff/pending).

## 2. Idle and off state

The idle bench (benches/idle.sp) holds EN low with RFIN quiet and reads the supply current from VDD and
VPA at the operating point (row idle_current, VPA x 1.1). The off bench (benches/off.sp) holds EN low while
a 0 dBm carrier runs 40 cycles and reads the output power at 2.45 GHz over cycles 31 to 40 (row
isolation). Both instantiate the driver and switch cells with Step 2's network and the Q = 15 inductors.

The figures below are the largest over the three VDD points of each corner, on the cells' extracted
netlists in `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit fef7900, the
committed driver (2026-12-22). Both rows pass at every corner.

| corner | idle current | limit | output power with EN low | limit |
|---|---|---|---|---|
| tt | 0.958 uA | 5 uA | -103.7 dBm | -40 dBm |
| ff 85 C | 1.682 uA | 5 uA | -108.7 dBm | -40 dBm |
| ff -40 C | 1.614 uA | 5 uA | -104.4 dBm | -40 dBm |
| ss 85 C | 0.610 uA | 5 uA | -96.6 dBm | -40 dBm |

On the schematic the output power with EN low stays under -104 dBm and the idle current under 1.68 uA
(`signoff sim signoff/classe_lv.toml off --schematic` and `idle --schematic` at commit fef7900). The
first layout (commit 325e4d8) gave -64.4 dBm at worst and the layout of commit 445f12d -73.4 dBm, where
the extracted wiring's coupling set the isolation.

## 3. Gate drive

The drive bench (benches/drive.sp) runs the pa bench's timeline, idle first, and reads the duty of G
above the corner's threshold over cycles 31 to 40 (row duty, at -10 and 0 dBm), the gate's edge, inv0's
input against the rails and the gate oxide over the whole run.

On the schematic, `signoff sim signoff/classe_lv.toml drive --schematic` at commit fef7900
(2026-12-22) gave a duty of 51.63 to 53.36% over the 24 points of the row (four corners, three VDD
points, -10 and 0 dBm), the largest at ff 85 C, 1.08 V and 0 dBm. inv0's input stayed within 1.453 V of
either rail, 47 mV inside row input_vgs, and the gate oxide under 1.27 V. The mirror sets IN0's bias
lower than inv0's trip point did (1.309 V before), so a 0 dBm carrier takes IN0 further below
ground.

On the cells' extracted netlists the row fails at 1 of the 24 points (the run of section 2): 44.1% at
tt, 1.08 V, -10 dBm. The other 23 points lie from 45.3 to 51.1%, the lowest at ss 85 C, 1.08 V (45.3% at
0 dBm and 46.2% at -10 dBm). The row stays pending with these figures. Each layout and chain was run the same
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
| commit 1c0a7be, inv3's output spread over every strip | 3 | 0% at ss 85 C 1.08 V -10 dBm; 36.9% at tt 1.08 V -10 dBm |
| commit 4699642, inv0's PMOS current from a mirror | 3 | 38.6% at ss 85 C 1.08 V -10 dBm; 40.9% at tt 1.08 V -10 dBm |
| the same with Rpb of 12 um (6.2 kohm, 1.6 times the current) | 3 | 37.0% at ss 85 C 1.08 V -10 dBm; 42.1% at ss 85 C 1.08 V 0 dBm |
| the same with inv1 to inv3 at scale 2 (4/8, 6/12, 16/8) | 4 | 29.9% at ss 85 C 1.08 V -10 dBm; 38.1% at tt 1.08 V -10 dBm |
| commit fef7900, inv3's pull-up of 9 fingers | 1 | 44.1% at tt 1.08 V -10 dBm |
| the same with a pull-up of 12 fingers | 1 | 43.7% at tt 1.08 V -10 dBm |
| the same with 9 fingers and Rpb of 12 um | 1 | 40.8% at ss 85 C 1.08 V -10 dBm |
| the same with inv1 to inv3 at scale 3 (6/12, 10/18, 24/12) | 1 | 31.5% at ss 85 C 1.08 V -10 dBm |

The chain at scale 3 leaves only the start at ss 85 C, 1.08 V, -10 dBm outside, but draws 1.41 mW at ff
85 C, 1.32 V against 0.98 mW (schematic, section 6), which would cost the PAE row about 4 points at its
worst point; the record keeps scale 1.5, with the three points of its row listed as pending. The scales
are relative to the first chain (inv1 2/4, inv2 3/6, inv3 8/4), and the first three rows of the table
used it.

With Step 3's design (Rr of 15.585 um, Csh 0.930 pF, L_s 6.873 nH, VPA 0.41 V; doc/method.md, section
8), `signoff run signoff/classe_lv.toml --only spec` on the working tree of commit 3c2d51c with Step 3's records (2026-12-22) gave a duty of
43.7 to 60.7%, with 2 of 24 points outside: 43.7% at tt, 1.08 V, -10 dBm and 60.7% at ss 85 C, 1.08 V,
-10 dBm. At the latter the chain does not switch: inv1's output swings only 0.40 to 0.70 V, and G 0.42
to 0.55 V with a 2.9 ns edge, read from the run with its internal nodes written. With Rr back at 50 um
the point read 45.9% with the same 2.9 ns edge, so the pass before Step 3 at that point came from a gate
resting near its threshold. idle_current (1.713 uA at worst) and isolation (-97.2 dBm at worst) still
pass.

With GL decoupled and started by Cr (section 7), `signoff run signoff/classe_lv.toml --only spec` on
the working tree of commit 2cb74b4 with this driver (2026-12-23) gave a duty of 43.5 to 51.7% at 23 of
the 24 points, with 3 points outside: no duty at ss 85 C, 1.08 V, -10 dBm (G from 0.381 to 0.502 V
against a threshold of 0.4814 V, so the chain does not start), 43.5% at ss 85 C, 1.08 V, 0 dBm and 43.8%
at tt, 1.08 V, -10 dBm. The drive bench at ss 85 C, 1.08 V, -10 dBm with 10 mismatch samples on the
cells' extraction (`signoff sim signoff/classe_lv.toml drive --corner ss_hot --samples 10 --at vdd=1.08
--at pin_dbm=-10`, same tree and date) gave no duty in any sample, with G's swing in cycle 31 from 55
to 129 mV. idle_current (1.939 uA at worst) and isolation (-99.9 dBm at worst) pass. Row duty stays
pending. The three attempts on the chain's start after extraction are the scales and the bias of the
table above and the decoupled GL of this paragraph; the input stages' wiring (section 5) is the cause
left.

Further variants of this driver were run on their own extraction at the four VDD 1.08 V points of ss 85 C
and tt, the points that fail (`signoff sim signoff/classe_lv.toml drive --corner C --at vdd=1.08` after
`make netlist layout` with the record's keys changed as the table says, scratch runs whose changes were
not committed, 2026-12-23). The table gives the duty at ss 85 C -10 and 0 dBm and tt -10 and 0 dBm.

| variant | ss 85 C, -10 dBm | ss 85 C, 0 dBm | tt, -10 dBm | tt, 0 dBm |
|---|---|---|---|---|
| the channel's track gap 0.6 um instead of 0.3 um | none (G 0.379 to 0.508 V) | 43.8% | 44.7% | 45.3% |
| inv2 with 7 p fingers instead of 9 | none | 45.4% | none | 46.8% |
| inv2 with 12 p fingers | none | none | none | 42.9% |
| inv2 with 15 p fingers | none | none | none | 39.8% |
| inv1 of 4 n and 8 p fingers instead of 3 and 6 | none | 44.5% | 45.5% | 45.4% |
| inv1 of 6 n and 12 p fingers | none | 44.7% | 45.7% | 45.3% |

None starts the chain at ss 85 C, 1.08 V, -10 dBm. At that point on the extraction X0 swings 0.63 V,
inv1's input 0.53 V, X1 0.31 V, X2 0.37 V and X3 0.20 V peak to peak, against 0.90, 0.84, 0.83 V and
rail to rail on the schematic (the drive deck of each run by hand with those nodes written, same date),
so inv1 loses the swing into X1's wiring and inv3 does not reach its trip point.

### 3.1 The input stages drawn short, L_g for the wiring on G, and a larger inv0 and inv1

Three changes together start the chain on the extracted cells at every point of the row (scratch runs
of `signoff sim signoff/classe_lv.toml drive` on copies of the working tree of commit 90e2149 with the
changes named, 2026-12-23, each copy's layout and netlist built by `make netlist layout`):

- The input stages drawn short (section 5). With the chain of commit 90e2149 and L_g of 13.4 nH, row duty
  read 45.3% at tt, 1.08 V, -10 dBm (was 43.8%) and 44.0% at ss 85 C, 1.08 V, 0 dBm (was 43.5%), and at
  ss 85 C, 1.08 V, -10 dBm the chain still did not start (G 0.369 to 0.515 V).
- L_g for the wiring on G (section 1). On the extracted cells G carries 49.5 fF beyond the switch's
  C_gg, which tuned the gate tank about 7% below 2.45 GHz with L_g of 13.4 nH. With L_g of 11.67 nH, the
  same layout and chain read 46.7% at ss 85 C, 1.08 V, 0 dBm and 46.7 to 52.0% at the 23 points where the
  chain starts (the whole row in one run); an L_g sweep at that point gave 44.6, 45.5 and 46.9% for 13.0,
  12.4 and 11.6 nH. Only ss 85 C, 1.08 V, -10 dBm stayed without a duty.
- inv0 and inv1 larger. Read at that point's extracted nodes with C01 of 8 um (the drive deck by hand
  with them written), X0 swung 0.59 V, inv1's input 0.53 V and X1 0.32 V peak to peak: inv1 passed on
  0.62 of its input. The table gives the variants run there, each with its duty at the nominal run and the count of
  10 mismatch samples (`--samples 10`, signoff's fixed seeds) that switch.

| variant (record keys changed) | duty, nominal | mismatch samples that switch |
|---|---|---|
| C01 of 8 um | none | |
| inv1 6/12 | none | |
| inv1 6/12, C01 of 8 um | none | |
| inv1 6/12, inv2 8/14 | none | |
| inv1 6/12, inv2 8/14, inv3 18/14 | none | |
| inv0 12/24 | none | |
| inv0 10/20, inv1 6/12 | none | |
| inv0 12/24, inv1 6/12 | 46.44% | 5 of 10 |
| inv0 12/24, inv1 8/16 | 46.47% | |
| inv0 12/24, inv1 6/12, C01 of 8 um | 47.20% | 7 of 10 |
| inv0 16/32, inv1 6/12 | 47.40% | 8 of 10 |
| inv0 16/32, inv1 8/16, C01 of 8 um | 48.11% | 9 of 10 |
| inv0 16/32, inv1 6/12, C01 of 8 um | 47.98% | 10 of 10 (47.36 to 48.12%) |
| the same with Mpb of 16 fingers (inv0's current as before) | 46.09% | 8 of 10 |
| the same with Mpb of 11 fingers (the record) | 47.44% | 10 of 10 (45.41 to 47.93%) |

The record keeps inv0 16/32 with Mpb of 11, inv1 6/12 and C01 of 8 um: the least VDD power of the
variants that switch in every sample. Their cost is in section 4.1: at ff 85 C, 1.32 V, VPA x 0.9 the
stand-in's driver draws 1.375 mW against 1.183 mW with the earlier chain on the short layout.

With those sizes the chain starts late at ss 85 C, 1.08 V, -10 dBm: G swings over 0.3 V peak to peak
from cycle 27 on, and on the schematic row settled reads 0.109 dB at ss 85 C, 1.08 V, VPA x 0.9, over its
0.1 dB at 3 of 36 points (`signoff run signoff/classe_lv.toml --only spec` on this working tree,
2026-12-23). The slow node is PG0, whose bias comes through Rpg and Cpg. The table gives the drive bench
at that point on the extracted cells (same scratch runs) for the resistors' lengths tried, with the cycle
from which G swings over 0.3 V and G's mean swing over cycles 21 to 30 and 31 to 40.

| Rpg, Rfb and Rfb1 | duty | G over 0.3 V from | G, cycles 21 to 30 | G, cycles 31 to 40 |
|---|---|---|---|---|
| 38, 19 and 38 um (the record) | 47.44% | cycle 27 | 0.213 V | 0.459 V |
| Rfb1 of 19 um | 46.88% | cycle 27 | 0.229 V | 0.453 V |
| Rpg of 19 um | 47.29% | cycle 16 | 0.412 V | 0.548 V |
| Rpg of 10 um | 46.98% | cycle 21 | 0.488 V | 0.559 V |
| Rpg of 10 um, Rfb of 10 um | 46.87% | cycle 19 | 0.545 V | 0.545 V |
| Rpg of 6 um | 46.77% | cycle 20 | 0.556 V | 0.537 V |

A shorter Rpg settles PG0 sooner, and on the schematic Rpg of 6 um brought row settled at ss 85 C, 1.08 V
to 0.024 dB at VPA x 0.9 and 0.016 dB at x 1.1 (the pa decks of that spec run with Rpg changed, by
hand). But it breaks row quiet: with Rpg of 6 um `signoff run signoff/classe_lv.toml --only spec` read
122.0 mV at ss 85 C, 1.32 V and 45.3 mV at tt, 1.32 V against 20 mV (working tree of this commit with Rpg
of 6 um, 2026-12-23). The quiet decks of that run with Rpg changed by hand gave, at tt and ss 85 C, 1.32 V:

| Rpg | quiet, tt 1.32 V | quiet, ss 85 C 1.32 V | settled, ss 85 C 1.08 V x 0.9 |
|---|---|---|---|
| 6 um | 45.3 mV | 122.0 mV | 0.024 dB |
| 12 um | 31.5 mV | 23.0 mV | |
| 19 um | 19.5 mV | 7.0 mV | 0.039 dB |
| 26 um | 58.1 mV | 5.7 mV | 0.057 dB |
| 30 um | 68.0 mV | 11.3 mV | 0.070 dB |
| 38 um (the record) | 0.8 mV | 2.5 mV | 0.109 dB |

The quiet figure is not monotonic in Rpg because, after the carrier stops, the gate's ringing first
decays and then grows again: at tt, 1.32 V G's swing falls to 13.0 mV by cycle 29 of the run and rises
to 15.1 mV by cycle 44 with Rpg of 19 um, while with 38 um it falls to 0.6 mV by cycle 44 and keeps
falling. The loop that grows was not traced. With the carrier gone the stages rest at their trip points
as linear amplifiers, so a likely one runs back through the stages' gate-drain capacitance from the
switch's gate and drain tanks, its gain raised by the larger inv0 and inv1 and by a shorter Rpg. The
record keeps Rpg of 38 um: quiet holds, and settled misses
by 0.009 dB on the schematic at ss 85 C, 1.08 V (signoff/pending, doc/misses.md).

The gate oxide, row gate_oxide, reads 1.588 V on the schematic at ff 85 C, 1.32 V, VPA x 1.1, 0 dBm with
the feed DC-lossless (that spec run), within the row's 1.65 V but over the tuning bound of 1.5675 V; the
same deck with L_g of 13.4 nH gave 1.503 V, and with both cells extracted (the deck with both cells'
extraction, scratch runs, 2026-12-23) 1.121 V at ff 85 C and 1.126 V at ff -40 C, the schematic's tank
being tuned high for G's wiring.




The wiring loads the input stages' nodes beyond their own capacitance (section 5 gives each node's
figure). With inv0 at its trip point the chain did not start at ss 85 C, 1.08 V and -10 dBm on any
layout. With its current set by the mirror it starts there, and a stronger pull-up in inv3 raises G's
swing at VDD 1.08 V enough for all but tt, 1.08 V, -10 dBm, where the duty stays 0.9 points short.

The study below shows how little wiring the input stages can carry. With 4 fF added from each of X0, IN0,
X1, IN1 and X2 to VSS, the chain at ss 85 C, 1.08 V and -10 dBm still switches (duty 53.9%) but has
not settled by cycles 21 to 30 (settle 0.53 dB), and with 8 fF on each it runs at tt and 1.08 V (53.8%)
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
budget of section 4. The chains that hold the committed layout's wiring (9.3 to 18.6 fF, section 5)
draw 1.4 mW or more, and those within 0.2 mW of the committed chain's power hold 3 fF. Row duty after
extraction within the power budget therefore needs both a layout whose input nodes carry a few fF (each
stage's PMOS over its NMOS with the drains joined across a gap of a few um, instead of the channel that
each stub now crosses) and input stages whose current is set by a bias rather than by their trip point.
Neither is built yet.

The chain's start at ss 85 C, VDD 1.08 V and -10 dBm was run with 10 mismatch samples (`signoff sim
signoff/classe_lv.toml drive --schematic --corner ss_hot --samples 10 --at vdd=1.08 --at pin_dbm=-10` at
commit fef7900, 2026-12-22, signoff's fixed seeds). Every sample switched, with the duty from 52.32 to
53.40% (sigma 0.29 points) and the gate oxide from 0.947 to 0.963 V.

tests/cases/driver_study runs the committed driver with the switch cell, Step 2's network and the pa
bench's timeline at 11 points (study.tcl and power.tcl of tests/cases/driver_study at commit fef7900, 2026-12-22; the
output is tests/cases/driver_study/results.txt). Its figures at the points that bound the rows are
listed below. The turn-on and the PAE are those of Step 2's network on the transistor, which Step 3
retunes (finding F2), so they say nothing yet about the tuned block.

| point | duty | settle | vgox | PAE | turn-on | VDD power |
|---|---|---|---|---|---|---|
| ss 85 C, 1.08 V, -10 dBm | 53.0% | 0.10 dB | 0.95 V | 29.1% | 31.1% | 0.311 mW |
| ss 85 C, 1.08 V, 0 dBm | 52.9% | 0.01 dB | 0.96 V | | 31.2% | 0.347 mW |
| ff 85 C, 1.08 V, -10 dBm | 53.3% | 0.00 dB | 1.07 V | 26.6% | 30.2% | 0.541 mW |
| ff 85 C, 1.32 V, -10 dBm | 53.2% | 0.00 dB | 1.24 V | 28.6% | 20.2% | 1.040 mW |
| start-up, ff 85 C, 1.32 V, 0 dBm, VPA 0.385 V, DC-lossless feed | 53.7% | | 1.425 V | | | |
| start-up, ff -40 C, 1.32 V, 0 dBm, VPA 0.385 V, DC-lossless feed | 52.5% | | 1.392 V | | | |

The gate oxide at start-up stays under the tuning bound of 1.5675 V (0.95 x 1.65 V, finding S3). The
largest figure falls at ff 85 C.

The gate drive starts softly after EN rises. tests/cases/driver_study/startup.tcl reads the two start-up
points cycle by cycle (same run; output tests/cases/driver_study/startup.txt). The chain rests low while
EN is low, so that its first swing lifts G from ground. After EN rises:

- G's peak grows over cycles 3 to 5 (0.58, 0.85 and 0.97 V at ff 85 C);
- GL's mean rises from 0.28 V in cycle 2 to 0.375 V by cycle 10, while the follower charges Cb;
- the gate oxide reaches its largest value in cycle 6: 1.425 V at ff 85 C and 1.392 V at -40 C.

Over cycles 31 to 40 the same figure is 1.412 and 1.373 V. The start therefore exceeds the steady state
by 13 and 19 mV (figure start_excess_v of tcl/alclass/measure.tcl, held by tests measure-20a to
measure-20f). The scratch block of finding S3 exceeded it by 0.5 V in cycles 2 and 3. No soft-start
circuit of its own is added, because the first cycles do not set the peak. This was read at ff only, at
the start-up points of the row's conditions.

The same start-up was run through signoff's drive bench under the conditions of the driver issue
(`signoff sim signoff/classe_lv.toml drive --corner C --at pin_dbm=0 --at vdd=1.32 --at pa_scale=1.1
--at feed_rdc_frac=0`, with and without --schematic, at commit fef7900, 2026-12-22). The bench's
vgox_v is the largest gate oxide voltage over the whole run from idle.

| corner | netlists | vgox | duty |
|---|---|---|---|
| ff 85 C | schematic | 1.422 V | 53.7% |
| ff 85 C | extracted cells | 0.993 V | 51.5% |
| ff -40 C | schematic | 1.389 V | 52.4% |
| ff -40 C | extracted cells | 0.958 V | 49.8% |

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
| ss 85 C, 1.08 V | 100.1 | 43.2 | 63.5 | 47.7 | 55.7 | 310.5 | 156.6 | 766.0 |
| ss 85 C, 1.32 V | 190.7 | 86.8 | 94.7 | 189.0 | 129.5 | 691.7 | 487.4 | 1096.5 |
| ff 85 C, 1.08 V | 156.7 | 63.9 | 68.1 | 125.6 | 125.9 | 540.9 | 420.8 | 841.9 |
| ff 85 C, 1.32 V | 287.5 | 107.2 | 104.8 | 285.0 | 253.3 | 1039.7 | 991.9 | 1147.4 |

inv0's figure holds its mirror's reference (Mpb). At the worst PAE point, ff 85 C and 1.32 V, the driver
draws 1.04 mW against 1.15 mW out, over the half of the output power that the driver issue sets as its
budget (0.57 mW). The mirror's reference is an rppd from VDD, so inv0's set current rises with VDD and
the corner as well: it raises inv0's power at ss 85 C, 1.08 V from 41 to 100 uW, where the chain needed
it, and leaves it at ff 85 C, 1.32 V about where the trip point had it (276 uW). Most of the rest is
standing current (inv2 and inv3 at their trip points when the carrier is quiet) and the bias follower,
which the gate tank's ripple on GL drives harder than its quiescent current. Plain inverter drive of the
same gate would spend C_gg VDD^2 f0 = 0.3417 pF x 1.32^2 x 2.45 GHz = 1.46 mW at that corner, and the
tank itself loses 119 uW (doc/checks.md, section 8). The budget is not met and stays listed in
doc/misses.md.

A follower and load of one finger each (drv_buffer_ratio 1) drew 0.87 mW at that point in a scratch run
on the schematic that was not kept. On the extracted cells (`signoff run signoff/classe_lv.toml --only
spec` on the working tree of commit 1c0a7be with drv_buffer_ratio 1, 2026-12-22) it added a fourth
point outside row duty (44.1% at ss 85 C, 1.2 V, -10 dBm) and lowered the others, so the record keeps
two fingers.

### 4.1 Before and after GL's decoupling

The table below gives the VDD power by group in uW on the schematic before GL was decoupled (label cb26
of tests/cases/driver_study/gl_study.txt, on the working tree of commit 6ec87d4) and after, with the
driver of section 1 (label record of tests/cases/driver_study/gl_bias.txt, `tclsh
tests/cases/driver_study/gl_bias.tcl` on the working tree of commit 2cb74b4 with this driver,
2026-12-23). The points are at VPA x 0.9 and -10 dBm, and tt nominal at 1.2 V and VPA x 1.0. inv0 holds
its mirror's reference and bias the replica feed and the follower.

| point | inv0 | inv1 | inv2 | inv3 | bias | total before | total after | PAE before | PAE after |
|---|---|---|---|---|---|---|---|---|---|
| ff 85 C, 1.32 V | 288 | 107 | 107 | 349 to 328 | 359 to 210 | 1.212 mW | 1.043 mW | 28.14% | 30.15% |
| ss 85 C, 1.32 V | 191 | 87 | 95 to 94 | 264 to 257 | 186 to 116 | 0.823 mW | 0.746 mW | 28.75% | 29.93% |
| ss 85 C, 1.08 V | 100 | 44 to 43 | 60 to 62 | 98 to 73 | 75 to 52 | 0.377 mW | 0.331 mW | 30.80% | 30.98% |
| tt, 1.2 V | 165 | 74 | 82 | 206 to 197 | 164 to 93 | 0.692 mW | 0.612 mW | 34.16% | 35.35% |

The bias group falls by 149 uW at ff 85 C, 1.32 V, because the follower no longer rectifies GL's
ripple (402 mV before, 43 mV after). inv3 also falls, although it now feeds Rd's loss. That loss was
checked by hand at ff 85 C, 1.32 V: G less GL swings 0.585 V peak, so a sine would lose V^2/(2 Rd) =
0.585^2 / (2 x 3083 ohm) = 55.5 uW, against 64.5 uW from the mean of the simulated v(G, GL)^2 over Rd
(same run, Rd at res_typ). The waveform is not a pure sine, which accounts for the difference.

On the driver's extraction, tests/cases/standin_drv/standin.tcl puts each extracted transistor's VDD
terminal behind a 0 V source of its own and names its group by its model, its gate's net and its other
terminal's net (output tests/cases/standin_drv/standin.txt, on the working tree of commit 01d30ce from
the run folders of its clean-clone CI run, 2026-12-23). The groups add up to the driver's VDD power
(1231 against 1230 uW at ff 85 C, 1.32 V), and the script fails when they differ by more than 1%. The table gives the extraction's figures in uW beside the
schematic's after the change.

| point | inv0 | inv1 | inv2 | inv3 | bias | total, extraction | total, schematic |
|---|---|---|---|---|---|---|---|
| ff 85 C, 1.32 V, VPA x 0.9 | 309 | 142 | 187 | 383 | 207 | 1.230 mW | 1.043 mW |
| ss 85 C, 1.32 V, VPA x 0.9 | 213 | 79 | 142 | 261 | 114 | 0.811 mW | 0.746 mW |
| ss 85 C, 1.08 V, VPA x 0.9, the chain not started | 117 | 25 | 27 | 36 | 46 | 0.252 mW | 0.331 mW |
| tt, 1.2 V, VPA x 1.0 | 189 | 69 | 116 | 235 | 92 | 0.704 mW | 0.612 mW |

The extraction adds most to inv2 (80 uW at ff 85 C, 1.32 V) and inv3 (55 uW), the stages that drive the
wired nodes X2 and X3; a node of 13 fF switched over 1.32 V at 2.45 GHz takes C V^2 f = 56 uW. Before
the change the stand-in gave 1.334 mW at ff 85 C, 1.32 V, 0.243 mW at ss 85 C, 1.08 V and 0.410 mW at
tt, 1.08 V (section 7.3); it was not split by group then.

With the input stages drawn short, L_g for G's wiring and the larger inv0 and inv1 of section 3.1,
the stand-in gives (tests/cases/standin_drv/standin.txt, from the run folders of `signoff run
signoff/classe_lv.toml --only spec` on the working tree of commit 90e2149 with these changes,
2026-12-23):

| point | inv0 | inv1 | inv2 | inv3 | bias | total, extraction | PAE |
|---|---|---|---|---|---|---|---|
| ff 85 C, 1.32 V, VPA x 0.9 | 435 | 197 | 166 | 364 | 209 | 1.375 mW | 26.58% |
| ss 85 C, 1.32 V, VPA x 0.9 | 298 | 141 | 156 | 271 | 118 | 0.985 mW | 25.77% |
| ss 85 C, 1.08 V, VPA x 0.9, the chain started | 166 | 52 | 60 | 41 | 49 | 0.370 mW | 17.98% |
| tt, 1.2 V, VPA x 1.0 | 267 | 120 | 133 | 203 | 95 | 0.820 mW | 31.56% |

The stand-in's switch is the schematic's, whose gate lacks the 40.5 fF of wiring that L_g now counts, so
its tank is tuned high; with both cells extracted (a scratch run of the same deck with the switch's
extraction) the driver draws 1.462 mW at ff 85 C, 1.32 V, VPA x 0.9, with PAE 22.9% and turn-on 19.9%.
The earlier chain on the short layout drew 1.183 mW in the stand-in there.

The driver's budget at ff 85 C, 1.32 V on its extraction is 0.8 mW. The best reached with the chain that
starts after extraction is 1.375 mW; with the chain that does not start at ss 85 C, 1.08 V it was
1.183 mW.
Three attempts are recorded. GL's decoupling gave 1.334 to 1.230 mW (this section). inv0's reference
candidates cut the schematic's 1.043 mW to 0.898 mW but break row settled_turn_on (section 7.5). A longer
Rr cuts it to 0.923 mW but is Step 3's variable (section 7.4). The remaining loss is inv0's set current,
which grows 2.35 times from ss 85 C, 1.08 V to ff 85 C, 1.32 V, inv3's standing and switching current,
and the 0.19 mW that the extraction adds.

## 5. Layout

layout/driver.tcl draws the cell in Magic from the device list, 222.6 x 75.6 um (16831 um2): Cb's 3 by 3
plates at the left, Cr's four plates over the rows and the small caps with its bottom plate joined to
Cb's on Metal5 and its top plate (RK) led down on TopMetal1 to an island over the channel, Mrp and Mrn
in a column of their own next to GL's and RK's islands, the stages in columns with each stage's PMOS
over its NMOS and a channel of Metal4 tracks between the rows, the header and footer nodes strapped in
Metal2 outside the channel, Cpg, Cin and C01 above the PMOS row beside inv0 and inv1 (Cpg's and Cin's
top plates, both RFIN, joined on TopMetal1), and Cc at the right, where G leaves on a Metal2 spine for the
switch. inv3's output runs on a 1 um Metal4 track into Cc.

The input stages (inv0 with its pass gate and keeper, inv1, inv2 and inv3) are drawn short, in a part of
the rows of their own right of a Metal1 bar that joins two VDD rails. Their lanes lie over their own N
row, which is lower than the bias column's, and their P row sits just above those lanes, on a VDD rail of
its own; a net in both parts (EN, ENB, GL and PB) has a track in each, joined by a Metal3 jog in the gap at
the bar. The resistors on the input stages' nets (Rfb, Rfb1 and Rpg) lie in rows over that short VDD
rail, their ends led down to the tracks on Metal5, and the channel's resistors (Rr, Rpb and Rd) stay
outside the short part. There, each stage's N drains reach its P drains across about 6 um (5.5 um of
lanes and row margins), against about 11 um across the whole channel before.

Two rules keep the input stages' wiring short. Where a transistor carries one net to the channel beside
a rail or a strapped net, its strips of that net meet on a bar at their via stacks (Metal3 in the N row,
Metal4 in the P row), and only the middle strip goes on to the channel. inv3's output X3 is the
exception: its peak current into Cc (about 8 mA for 0.3 pF and a 1.3 V edge of 50 ps) keeps a stub on
every strip. Rfb and Rfb1 are each drawn as
two rppd halves of whole um (a half-um length extracts short) in adjacent rows, joined at their right
ends, so that both nets' ends lie beside their stubs and no track runs the resistor's length; LVS
merges the halves. The table gives each node's capacitance in signoff's rc extraction, all of it to
other nets, for the first layout, the layout before these rules and the committed one (with the chain
of section 1; `signoff extract signoff/classe_lv.toml classe_lv_drv` at commit fef7900, 2026-12-22,
summing every capacitor on the node).

| node | commit 325e4d8 | commit 445f12d | commit fef7900 |
|---|---|---|---|
| X0 | 60.8 fF | 17.2 fF | 12.4 fF |
| IN0 | 33.1 fF | 24.0 fF | 18.6 fF |
| X1 | 34.7 fF | 19.2 fF | 12.9 fF |
| IN1 | 15.3 fF | 13.2 fF | 9.3 fF |
| X2 | 12.6 fF | 12.5 fF | 13.8 fF |
| PG0 | | | 12.9 fF |

The table gives the input stages' nodes in signoff's rc extraction of the driver, summing every
capacitor on the node in cells/classe_lv_drv/flat.spice of `signoff sim signoff/classe_lv.toml drive
--corner ss_hot --at vdd=1.08` (2026-12-23) for the layout of commit 90e2149 (one channel, the chain of
inv0 8/16, inv1 3/6 and C01 of 6 um) and for the committed record (inv0 16/32, inv1 6/12, C01 of 8 um,
section 3); the middle column, the short part with the chain of commit 90e2149, is a scratch extraction
of that layout by hand with the same Magic commands as signoff's and labels on its tracks (on an
earlier form of the short part it gave signoff's figures to 0.1 fF). The study's tolerance beside them: the committed chain of section 3 at ss 85 C, VDD 1.08 V
still switched with 4 fF added on each of these nodes, though unsettled, and stopped switching cleanly
with 8 fF; on the cells' extraction of commit 90e2149 it started there only with the five nodes'
capacitors halved (a scratch run with each capacitor on X0, IN0, X1, IN1 and X2 scaled in the extracted
netlist: none at 0.7, 44.6% at 0.5).

| node | commit 90e2149 | short part, chain of 90e2149 | committed |
|---|---|---|---|
| X0 | 12.7 fF | 13.5 fF | 20.2 fF |
| IN0 | 19.0 fF | 13.7 fF | 14.7 fF |
| X1 | 14.4 fF | 12.1 fF | 13.7 fF |
| IN1 | 12.5 fF | 8.6 fF | 12.3 fF |
| X2 | 13.1 fF | 12.1 fF | 12.1 fF |
| PG0 | 12.7 fF | 10.9 fF | 13.0 fF |

The short part takes 16% off the five nodes' sum (71.7 to 60.0 fF), not the half the chain needed: the
channel's length was not the main part. A clip of the extraction to inv1's column alone (a scratch
Magic run with the same extraction commands as signoff's) holds 2.9 of X1's 3.2 fF to IN1, of which
1.6 fF lies in the 5.4 um of lanes between the rows and 0.9 fF in the two rows' devices and via stacks;
wider track gaps (1.2 um) and no resistors over the rail changed X1 to IN1 by under 1 fF each. The nodes
keep 12 to 20 fF, mostly couplings between the stubs and tracks of a stage's input and output, which the
committed chain holds with its larger inv0 and inv1 (section 3); the larger inv0 itself adds 6.7 fF to
X0.

Rpg is drawn whole: folded as well, Magic wrote only one of the nine EXTBlock boxes into the GDS and
LVS found one rppd, for a cause not found (doc/misses.md).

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

The results below are from `alclass chain` and `alclass chain --wiring 0` at commit ff1a64f
(2026-12-22), with that commit's chain as scale 1 and inv0 still at its trip point. The allowance was
then 12.1 fF, the mean of the five nodes' wiring in the extraction of that layout; the record now holds
13.4 fF from the committed layout (section 5). The power is the VDD power at ff 85 C, 1.32 V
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
the chain of scale 1.5 for the PAE row. With the committed driver (inv0's mirror and inv3's pull-up of 9
fingers) and the record's allowance of 13.4 fF, `alclass chain` chooses the record's own chain: every
point lies within 52.35 to 54.35%, at 1.131 mW at ff 85 C, 1.32 V (on the working tree of commit a7199e5
with the with_wiring helper, 2026-12-22). On the extracted layout that chain still fails at one point
(section 3). The chain's figures are compared with a second simulation in doc/checks.md, section 9.

For each scale, `alclass chain` also prints the VDD power at the highest VDD and -10 dBm against the
budget of half the output power at the same point (VPA nominal; `::alclass::driver::power_budget`,
tests driver-26 and driver-27). The budget is printed and does not take part in the pick, because no
chain tried holds it. With the record's chain and its 13.4 fF allowance, `alclass chain` on the working
tree of commit 235302f (2026-12-22) gave:

| corner, VDD 1.32 V, -10 dBm | VDD power | Pout | budget | |
|---|---|---|---|---|
| tt | 0.891 mW | 1.159 mW | 0.580 mW | over |
| ff 85 C | 1.131 mW | 1.121 mW | 0.560 mW | over |
| ff -40 C | 1.090 mW | 1.243 mW | 0.622 mW | over |
| ss 85 C | 0.676 mW | 1.031 mW | 0.515 mW | over |

The same run held the duty within 52.35 to 54.35% at all 24 points and chose scale 1, the record's chain.

## 7. The bias node GL: decoupling, damping and start

Sections 7.1 and 7.2 are the study of the changes that finding G6 asks of GL, run on the driver of
commit 6ec87d4 (Cb of 1.02 pF, Rd of 86 um). The driver of section 1 builds its candidate of section 7.2
with the sizes of section 7.4. tests/cases/driver_study/gl_study.tcl ran the pa bench on the schematic
with that commit's driver changed as each label says, L_g recomputed by driver.tcl for each Cb, and each group's
VDD power read through a 0 V source of its own. Its output is tests/cases/driver_study/gl_study.txt
(`tclsh tests/cases/driver_study/gl_study.tcl` on the working tree of commit 6ec87d4, 2026-12-23). From
the next commit on, the record holds Cr, Mrp and Mrn itself, so the script describes its labels only when
run on a checkout of commit 6ec87d4, and `make -C tests/cases/driver_study` no longer runs it. The
points are named as follows: ff132 is ff 85 C, 1.32 V, VPA x 0.9, -10 dBm; ff132f and fc132f are ff 85
C and -40 C, 1.32 V, VPA x 1.1, 0 dBm with a DC-lossless feed (row gate_oxide's conditions); ss108 is ss
85 C, 1.08 V, VPA x 0.9, -10 dBm; and the quiet points are the quiet bench at 1.32 V, VPA x 1.1.

### 7.1 A larger Cb

A larger Cb removes the ripple and with it the follower's rectified current, as the table below shows.

| Cb side | Cb | GL ripple at ff132 | VDD power at ff132 | PAE at ff132 | gate oxide at ff132f | settled turn-on at ss108 | quiet at ff 85 C |
|---|---|---|---|---|---|---|---|
| 26 um (commit 6ec87d4) | 1.02 pF | 402 mV | 1.212 mW | 28.14% | 1.456 V | 0.58 points | 1.4 mV |
| 45 um | 3.04 pF | 150 mV | 1.014 mW | 30.84% | 1.645 V | 0.12 points | |
| 60 um | 5.41 pF | 84 mV | 0.994 mW | 31.11% | 1.723 V | 0.04 points | |
| 80 um | 9.61 pF | 48 mV | 0.992 mW | 31.10% | 1.792 V | 1.53 points | 94.4 mV |

The power falls from 1.212 to 0.992 mW, of which the bias group gives 138 uW (359 to 221 uW) and inv3
84 uW, and PAE at the worst point rises by 3 points. Three rows move the wrong way:

- The start. GL charges through the follower, whose current falls as GL nears its bias, so 9.6 pF
  reaches 0.41 V at ss108 only by cycle 40 against 0.45 V at rest. Turn-on then drifts by 1.53 points
  between cycles 21 to 30 and 31 to 40 (row settled_turn_on fails).
- The gate oxide. While GL is still low after EN rises, the gate swings about a lower mean and dips to
  -0.68 V in cycle 5 at ff132f, so drain less gate reaches 1.79 V (the constraint is 1.5675 V).
- The quiet row. With GL an AC ground, the follower no longer damps the gate tank, and after a lost
  carrier the gate and drain ring at 47 to 94 mV peak to peak (limit 20 mV).

Rd of 40 or 10 um (20 and 5 kohm) changed the gate oxide by under 40 mV, because the excess comes from
the start and not from the tank's steady swing. With a follower and load of 8 fingers (drv_buffer_ratio)
GL settled by cycle 10 at ff132f. With 4 and 8 fingers the gate oxide read 1.70 and 1.65 V at ff132f,
still over the constraint, and the driver drew 0.15 and 0.45 mW more.

### 7.2 A candidate: GL started by a shared charge

In the candidate, GL is started by charge sharing. A cap_cmim Cr is precharged to VDD by a PMOS
(Mrp, 2 fingers) while EN is low, and an NMOS (Mrn, 80 fingers) shares it onto GL when EN rises, so that
GL starts at VDD Cr/(Cr + Cb) and the follower only trims it. A follower cannot push GL past its bias,
and the share scales with VDD as the bias does. With Cb 72 um (7.8 pF) and Cr 50 um (3.8 pF), the
candidate's results are these.

| Rd | GL ripple at ff132 | VDD power at ff132 | PAE at ff132 | gate oxide ff132f, fc132f | settled turn-on at ss108 | quiet, largest of 4 corners |
|---|---|---|---|---|---|---|
| 86 um (commit 6ec87d4, 44 kohm) | 51 mV | 0.998 mW | 30.98% | 1.516, 1.488 V | 0.10 points | 292 mV |
| 30 um | 51 mV | 1.002 mW | 30.94% | 1.514, 1.489 V | 0.09 points | 132 mV |
| 15 um | 51 mV | 1.014 mW | 30.72% | 1.503, 1.481 V | 0.23 points | 47 mV |
| 8 um (about 4.1 kohm) | 50 mV | 1.035 mW | 30.30% | 1.483, 1.465 V | 0.54 points | 10.7 mV |

With Rd of 8 um, GL reaches 0.448 V in cycle 2 at ff132f, the gate oxide stays under 1.5675 V, the
quiet row holds with a margin of 2, and PAE at ff132 is 30.30% against 28.14%. The driver still draws
1.035 mW there: inv0 288, inv1 107, inv2 107, inv3 315 and the bias group 215 uW. Rd's loss moves into
inv3, which now feeds the damped tank. Turn-on at ss 85 C, 1.32 V, VPA x 0.9 reads 10.74% against 10.13%
today. The candidate misses the driver's budget (0.8 mW at that point after extraction), sits on the ripple
target (50 mV against under 50 mV), and needs 7,700 um2 of cap_cmim. Section 7.4 gives the sizes that
the driver of section 1 builds instead.

### 7.3 The driver on its extraction

tests/cases/standin_drv/standin.tcl runs the pa bench with the driver from signoff's rc extraction and
the switch from its schematic, design review G2's stand-in, from the run folders that `signoff run
signoff/classe_lv.toml --only spec` leaves. The table gives its figures at VPA x 0.9 and -10 dBm for the
driver of commit 6ec87d4 (on the working tree of commit 7c07fca) and for the driver of section 1 (output
tests/cases/standin_drv/standin.txt, on the working tree of commit 01d30ce, both 2026-12-23; the output
also holds ss 85 C, 1.32 V and tt, 1.2 V, VPA x 1.0, section 4.1).

| point | driver | driver's VDD power | Pout | PAE | turn-on |
|---|---|---|---|---|---|
| ff 85 C, 1.32 V | before | 1.334 mW | -0.23 dBm | 25.69% | 3.18% |
| ff 85 C, 1.32 V | section 1 | 1.230 mW | -0.13 dBm | 27.12% | 3.42% |
| tt, 1.08 V | before | 0.410 mW | -3.92 dBm | 17.54% | 22.61% |
| tt, 1.08 V | section 1 | 0.386 mW | -3.40 dBm | 19.93% | 17.90% |
| ss 85 C, 1.08 V | before | 0.243 mW | -16.49 dBm | -11.08% | 64.68% |
| ss 85 C, 1.08 V | section 1 | 0.252 mW | -14.77 dBm | -10.25% | 62.49% |

The driver draws 0.19 mW more on its extraction than on the schematic at ff 85 C, 1.32 V (1.230 against
1.043 mW), and the chain still does not start at ss 85 C, 1.08 V. The driver's budget of 0.8 mW at the
first point is not met (section 4.1).

### 7.4 The built form and its start

The driver of section 1 uses the candidate of section 7.2 with Cb and Cr split about equally in their
share of the start and Mrn doubled, so that GL lands nearer its bias at VDD 1.08 V and Cr decouples GL
through a lower resistance. tests/cases/driver_study/gl_bias.tcl runs the record's driver and its
variants (output tests/cases/driver_study/gl_bias.txt, on the working tree of commit 2cb74b4 with this
driver, 2026-12-23; the quiet points and the labels rd8 and rd12 were added on the working tree of
commit 92035a8, the same day, and the other figures reran unchanged). The quiet bench at 1.32 V, VPA x
1.1 reads 7.18 mV at worst (ff 85 C) with Rd of 6 um, 19.0 mV with Rd of 8 um and 54.5 mV with Rd of
12 um, against the row's 20 mV, so Rd is 6 um (3.08 kohm); signoff's quiet row gives the same 7.18 mV.
The record's figures at the points of the driver's rows are listed below.

| point | GL ripple | gate oxide | settle | settled turn-on | duty |
|---|---|---|---|---|---|
| ff 85 C, 1.32 V, VPA x 0.9, -10 dBm | 43 mV | 1.145 V | 0.001 dB | 0.04 points | 52.62% |
| ff 85 C, 1.32 V, VPA x 1.1, 0 dBm, DC-lossless feed | 43 mV | 1.429 V | 0.003 dB | 0.03 points | 52.77% |
| ff -40 C, 1.32 V, VPA x 1.1, 0 dBm, DC-lossless feed | 42 mV | 1.411 V | 0.002 dB | 0.02 points | 50.78% |
| ss 85 C, 1.08 V, VPA x 0.9, -10 dBm | 43 mV | 1.044 V | 0.039 dB | 0.44 points | 51.14% |

GL's mean in each carrier cycle after EN rises is listed below in V (same run). At ss 85 C, 1.08 V the
share lands GL at 0.420 V by cycle 3, the carrier's arrival pulls it to 0.409 V in cycle 11, and it
reaches 0.429 V by cycle 20, 10 mV under its value in cycles 31 to 40 (0.439 V). At ff 85 C, 1.32 V, 0
dBm it overshoots to 0.511 V in cycle 2 and is within 6 mV of its value in cycles 31 to 40 (0.446 V) by
cycle 20.

| cycle | 1 | 2 | 3 | 5 | 10 | 11 | 15 | 20 | 25 | 30 | 40 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 85 C, 1.08 V, -10 dBm | 0.239 | 0.389 | 0.420 | 0.427 | 0.419 | 0.409 | 0.415 | 0.429 | 0.433 | 0.437 | 0.441 |
| ff 85 C, 1.32 V, 0 dBm | 0.423 | 0.511 | 0.495 | 0.477 | 0.463 | 0.461 | 0.455 | 0.451 | 0.448 | 0.446 | 0.445 |

On the schematic, `signoff run signoff/classe_lv.toml --only spec` (same tree and date) holds gate_oxide
(1.437 V at worst against 1.65 V), settled (0.048 dB), settled_turn_on (0.82 points), quiet (7.18 mV
at ff 85 C, 1.32 V, 0 dBm) and locked (0.26%). Row pae on the schematic fails at 1 of 36 points
(29.93% at ss 85 C, 1.32 V, VPA x 0.9), against 4 before. Turn-on is worse: 10.98% at ss 85 C, 1.32 V,
VPA x 0.9 against 10.13%, with a second point over 10% (ss 85 C, 1.08 V, 10.22% against 9.03%), and
turn_on_full_drive reads 11.54% against 10.46%.

Turn-on moves with the gate bias that Rr sets. gl_bias.txt runs Rr of 24, 32 and 42 um against the
record's 15.585 um, which Step 3 chose for the driver of commit 6ec87d4. Rr of 42 um lowers turn-on at
ss 85 C, 1.32 V to 9.78% and the driver's power at ff 85 C, 1.32 V to 0.923 mW, raises PAE there to
30.76%, and leaves the gate oxide at 1.485 V and settled turn-on at ss 85 C, 1.08 V at 0.72 points. Rr
is Step 3's variable, tied to design/size.txt, so the record keeps Step 3's value until Step 3 is run
again with this driver (Step 3 at every point, a later issue); the regression is listed in
doc/misses.md.

A leaner inv3 was run the same way (gl_bias.txt, labels inv3_10 and inv3_8). With 10 n and 7 p fingers
the driver draws 0.999 mW at ff 85 C, 1.32 V and with 8 n and 6 p fingers 0.964 mW, against 1.043 mW,
but G's smaller swing lowers the output as well, so PAE there moves only from 30.15 to 30.27 and 30.23%,
while turn-on at ss 85 C, 1.32 V rises to 11.10 and 11.85% and the quiet bench at ff 85 C reads 38.4 and
67.1 mV against the row's 20 mV. The record keeps inv3 of 12 n and 9 p fingers.

### 7.5 inv0's reference

inv0's current is set by a mirror whose rppd reference runs from VDD, so it grows 2.35 times from ss 85
C, 1.08 V to ff 85 C, 1.32 V. tests/cases/driver_study/inv0_ref.tcl runs three reference candidates
against the record's mirror on the pa bench at every corner and VDD 1.08, 1.2 and 1.32 V (output
tests/cases/driver_study/inv0_ref.txt, `JOBS=3 tclsh tests/cases/driver_study/inv0_ref.tcl` on the
working tree of commit 2cb74b4 with this driver, 2026-12-23). b_rb2 sinks PB through an NMOS on the
follower's bias RB2 into an rppd, so I is about (V(RB2) - V_gs)/R. d2 makes Mpb carry a follower's
current that holds an NMOS's V_gs across an rppd (a V_gs/R loop) and kicks the loop from EN's edge
through a cap_cmim. d3 adds an rppd from VDD into the loop's resistor to offset inv0's own rise with
VDD. The table gives inv0's current over its value at ss 85 C, 1.08 V, its worst point, and the first
cycle from which inv0's current stays at 90% of its value over cycles 31 to 40.

| candidate | largest ratio | at | VDD power at ff 85 C, 1.32 V | settled turn-on at ss 85 C, 1.08 V | 90% by cycle at ss 85 C, 1.08 V |
|---|---|---|---|---|---|
| the record's mirror | 2.353 | ff 85 C, 1.32 V | 1.043 mW | 0.44 points | 20 |
| b_rb2 | 1.911 | ff -40 C, 1.32 V | 0.973 mW | 5.10 points | 22 |
| d2 | 1.494 | ff -40 C, 1.32 V | 0.919 mW | 2.15 points | 22 |
| d3 | 1.418 | ff -40 C, 1.32 V | 0.898 mW | 1.97 points | 22 |

None holds inv0's current within 30% of its value at ss 85 C, 1.08 V at every corner, and each breaks
row settled_turn_on (1 point) at ss 85 C, 1.08 V, because inv0's current now starts lower and settles
later. A beta multiplier run at its operating point only (a scratch run, not kept) spread 2.4 to 3.0
times over the corners and was dropped. d3 runs highest at ff -40 C, where its near-subthreshold V_gs is
largest, and lowest at ff 85 C. The record keeps the mirror; the requirement is listed in
doc/misses.md.

## 8. Not built yet

| part | state |
|---|---|
| sizing of the rest by simulation (the VDD power budget, the input stages' least standing current, inv0 and Rfb for the bias to settle in 20 cycles, Cin for -10 dBm at ss 85 C) | not built; `alclass chain` sizes inv1 to inv3 only (section 6), and the record holds the other sizes of section 3 |
| the VDD power budget of half the output power at the worst PAE point | not met: 1.043 mW on the schematic and 1.230 mW on the driver's extraction at ff 85 C, 1.32 V, VPA x 0.9, against 0.8 mW (section 4.1) |
| inv0's current within 30% of its value at ss 85 C, 1.08 V at every corner and VDD | not met: 2.35 times with the record's mirror; the best candidate tried, 1.42 times, breaks settled_turn_on (section 7.5) |
| inv3 leaner | tried with the decoupled GL and not kept: 10/7 and 8/6 fingers save 44 and 79 uW at ff 85 C, 1.32 V but leave PAE there within 0.12 points, raise turn-on at ss 85 C, 1.32 V and break row quiet (section 7.4) |
| a soft start as a circuit of its own | Cr's charge sets GL's start within one cycle (section 7.4); the gate oxide over the whole run stays at 1.429 V at worst on the schematic |
| the input stages redrawn short | not done: X0, IN0, X1, IN1 and X2 carry 9.3 to 19.0 fF (section 5) |
| row duty after extraction | not met at 3 of 24 points (no duty at ss 85 C, 1.08 V, -10 dBm, where the chain does not start, and 43.5 and 43.8% at ss 85 C, 1.08 V, 0 dBm and tt, 1.08 V, -10 dBm); none of 10 mismatch samples switches at the first (section 3) |
| turn-on with the decoupled GL | 10.98% at ss 85 C, 1.32 V, VPA x 0.9, against 10.13% before; Step 3's Rr is not rerun with this driver (section 7.4) |
