# classe_lv_drv: the gate driver

The driver takes the tag synthesiser's logic-level carrier at RFIN and drives the switch's gate G
through a resonant gate network in the shunt form. It is built from sg13_lv_nmos, sg13_lv_pmos,
cap_cmim and rppd only. Its devices and their sizes come from design/classe_lv.design through
`::alclass::driver::devices` (tcl/alclass/driver.tcl), which writes netlist/classe_lv_drv.spice, and
layout/driver.tcl draws the cell from the same list. `alclass driver` prints the sizing figures of the
record, the taper among them.

Unless a section says otherwise, the figures below come from `signoff run signoff/classe_lv.toml --only
spec` on the working tree of commit a1e8a46 with the chain of this document (2026-12-23), named "the
spec run" below.

## 1. Ports and circuit

The ports are listed below in their order.

| port | function |
|---|---|
| RFIN | the synthesiser's carrier, 0 to VDD, 2.45 GHz, 50% duty, 10 to 90% edges of 25 to 120 ps, straight onto inv0's gates |
| EN | high transmits; low power-gates inv0, holds its output low and pulls GL, and so G, low |
| VDD | supply of the chain and the bias, 1.2 V +-10% |
| VSS | ground |
| GL | the gate inductor's end away from G: the decoupled bias node |
| G | switch gate, fed through Cc from the last stage |

The chain has three stages, and every transistor of it has fingers of one width (0.5 um) and the
kit's least length. The table lists them.

| stage | fingers (n/p) | role |
|---|---|---|
| inv0 | 2/4, a header on ENB (8 fingers) and a footer on EN (4 fingers) | takes the carrier; M0d (0.15/2 um) holds its output X0 low while EN is low |
| inv1 | 4/7 | the taper's middle stage |
| inv2 | 12/9 | the last stage, its pull-up the weaker device (design review F5), into Cc (0.296 pF) |

EN's own inverter (1/2 fingers) makes ENB. With EN low the header and footer are off and M0d holds X0 at
ground, so inv1 rests high and inv2 low: every stage rests at a rail and draws no current, and a carrier
at RFIN reaches no later stage. M0d is long and narrow on purpose (section 3).

L_g (a port pair, the Q = 15 model in every bench) runs from G to GL, and the rppd Rd (6 um, 3.08 kohm)
across it damps the gate tank. GL is decoupled by the cap_cmim Cb, nine plates of 23.4 um (7.43 pF), and
by the cap_cmim Cr, four plates of 25 by 30 um (4.52 pF), which the NMOS Mrn (16 fingers of the switch's
5 um) joins to GL while EN is high. While EN is low the PMOS Mrp holds Cr at VDD, and when EN rises Cr
shares its charge with Cb, so GL starts within a carrier cycle at VDD Cr/(Cr + Cb), near its bias. GL is
biased from a replica: two diode-connected sg13_lv_nmos of the switch's finger and length are stacked
under a feed from VDD (the rppd Rr and a PMOS on ENB), and a follower of one such finger from the
stack's top drives GL against a diode of one more. Step 3 sets the gate bias through Rr's length, 15.585
um (8.0 kohm), which it chose for the earlier driver (section 8); Step 3 is not rerun here. With EN low
the feed stops and two NMOS on ENB pull the stack's top and GL low, so G follows through L_g.

L_g resonates the switch's gate capacitance and the wiring on G in series with GL's decoupling,
L_g = (1/(C_gg + C_w) + 1/C_b)/omega^2 with C_b = Cb + Cr (`::alclass::driver::l_gate`, `gate_wiring` and
`bias_c`). For the record's 50 fingers at tt C_gg is 0.3236 pF. C_w is the record's gate_wiring_ff, 49.6
fF: every capacitor on G in the cells' extraction (31.0 fF to VSS and 9.5 fF to D in the switch cell,
9.1 fF in the driver), counted whole. design/classe_lv.params.spice gives l_gate = 11.66 nH, which
tests/driver.test (driver-15) holds against a hand calculation.

## 2. The taper

The chain runs from inv0 to the last stage, whose size is set by the gate tank's loss and the switch
(it grows with switch_fingers over step_fingers). A stage's input capacitance goes with its fingers,
all of one width, so the chain's fan-out is F = (n_last + p_last)/(n0 + p0). `::alclass::driver::taper`
takes the fewest steps whose ratio is at most the record's drv_taper_max,

    steps = ceil(ln F / ln rho_max),   rho = F^(1/steps),

and sizes each stage between as inv0 times rho^k, each side rounded to whole fingers. For inv0 of 2/4
and the last stage of 12/9, F = 3.5, and with rho_max = 3 the chain takes 2 steps of 1.871, so inv1 has
4/7 fingers (tests/driver.test, driver-17, by hand; doc/checks.md, section 9).

rho_max is 3 and not the usual 4, and inv0 is 2/4 and not the smallest inverter, because every node of
the chain carries about as much wiring as the next stage's gates (section 6), so the stage's effective
fan-out is about twice rho. The smaller forms were run on their own extraction with the drive bench at ss
85 C, VDD 1.08 V, 120 ps edges (`signoff sim signoff/classe_lv.toml drive --corner ss_hot --at vdd=1.08`
after `make netlist layout` with the record's keys changed, scratch runs on copies of this working tree
whose changes were not committed, 2026-12-23, all with the follower of two fingers), and the table
gives G's swing there.

| inv0 | rho_max | chain | G's swing | duty |
|---|---|---|---|---|
| 1/2 | 4 | 1/2, 3/5, 12/9 | 0.070 V | none (G does not pass the threshold) |
| 1/2 | 2.5 | 1/2, 2/4, 4/7, 12/9 | 0.037 V | none |
| 2/4 | 4 | 2/4, 12/9 | 0.305 V | none |
| 2/4 | 3 | 2/4, 4/7, 12/9 | 0.643 V | 47.59% |

With inv0 of 1/2 behind its header and footer, X0 (10 fF of wiring and inv1's gates) swung only 0.24 to
0.88 V at that point, and the chain did not start. On the schematic the same chain swung G by 1.21 V.

## 3. Idle, off and stop

The idle bench (benches/idle.sp) holds EN low with RFIN low and reads the supply current from VDD and
VPA at the operating point (row idle_current, VPA x 1.1). The off bench (benches/off.sp) holds EN low
while the carrier runs with 25 ps edges and reads the output power at 2.45 GHz over cycles 31 to 40
(row isolation). Both run on the cells' extraction in the spec run. idle_current reads 0.636 uA at
worst (ff 85 C, 1.32 V) against 5 uA, and isolation -86.5 dBm at worst (ss 85 C, 1.08 V) against -40 dBm.

The pa bench stops the carrier low and drops EN together (benches/pa.sp). M0d then pulls X0 low while
inv0's own output was high, so the chain flips once. With M0d of one 0.5 um finger X0 flipped within a
period, the last stage's edge kicked the gate tank while the drain still rang, and G dipped to -0.42 V
with the drain at 1.25 V in the first period after the stop: the drain stood 1.670 V over the gate at ff
85 C, 1.32 V, VPA x 1.1, 25 ps edges with a DC-lossless feed, over row gate_oxide's 1.65 V (a spec run of
that record on the same tree and date). M0d of 0.15/2 um takes X0 down over several periods, and the
largest gate oxide is then the steady swing's (section 5). A stop with the carrier high does not flip X0
and was not run.

## 4. Gate drive

The drive bench (benches/drive.sp) runs the pa bench's timeline, idle first, and reads over cycles 31
to 40 the duty of G above the corner's threshold (row duty, 120 and 25 ps edges), G's peak-to-peak
swing vg_pp_v and its edge, and over the whole run RFIN against inv0's drain and gated rails and the gate
oxide. The drive bench runs on the cells' extraction in sign-off. On the schematic (`signoff sim
signoff/classe_lv.toml drive --schematic`, same tree and date) the duty lies from 50.13 to 53.29% and
G swings 1.18 to 1.39 V over the 24 points.

## 5. The rows on the schematic

The block is not laid out, so the pa, band and quiet benches run on its schematic. The table gives every
row that the driver touches at its worst point over the row's `at` table in the spec run; duty, idle and
isolation run on the cells' extraction.

| row | points | worst | at | limit |
|---|---|---|---|---|
| duty (extracted cells) | 24 | 46.17% | ss 85 C, 1.08 V, 25 ps | 45 to 55% |
| gate_oxide | 72 | 1.572 V | ff 85 C, 1.32 V, VPA x 1.1, 120 ps, DC-lossless feed | 1.65 V |
| settled | 36 | 0.023 dB | ss 85 C, 1.08 V, VPA x 0.9 | 0.1 dB |
| settled_turn_on | 36 | 0.217 points | ff 85 C, 1.32 V, VPA x 0.9 | 1 point |
| locked | 36 | 0.164% | ff -40 C, 1.08 V, VPA x 0.9 | 1% |
| quiet | 12 | 0.103 mV | ff 85 C, 1.32 V | 20 mV |
| isolation (extracted cells) | 12 | -86.5 dBm | ss 85 C, 1.08 V | -40 dBm |
| idle_current (extracted cells) | 12 | 0.636 uA | ff 85 C, 1.32 V, VPA x 1.1 | 5 uA |
| input_vgs | 36 | 1.447 V | ss 85 C, 1.32 V, VPA x 1.0, 25 ps | 1.5 V |
| input_cap | 36 | 5.50 fF | ff -40 C, 1.32 V, VPA x 1.1 | 10 fF |
| pae | 36 | 38.12% | ss 85 C, 1.32 V, VPA x 0.9 | 30% |
| turn_on | 36 | 11.78% (2 points over) | ss 85 C, 1.32 V, VPA x 0.9 | 10% |
| turn_on_full_drive | 36 | 11.45% (2 points over) | ss 85 C, 1.32 V, VPA x 0.9, 25 ps | 10% |

PAE holds at every point on the schematic, with 38.12% at worst against 28.69% with the class-A input
stage (section 8). With the driver and switch cells extracted, rows pout, drain_eff, pae and turn_on
fail (doc/misses.md).
Turn-on misses at 2 points, at ss 85 C, 1.32 V, VPA x 0.9 and x 1.0 (10.28%), and the full-drive row at
the same two (10.08% at x 1.0). Rr sets turn-on there, and Step 3 tuned it for the earlier driver. The
gate oxide's 1.572 V lies just over the 1.5675 V that Step 3 holds as its tuning bound, and it grows by
about 10 mV over cycles 30 to 40. The quiet row reads 0.103 mV against 18.93 mV with the class-A input
stage: with RFIN resting low after the carrier stops, the chain rests at its rails. signoff/classe_lv.toml
declares vd_pp_mv as printed, because signoff takes so small a figure for a unit slip.

## 6. VDD power

tests/cases/standin_drv/standin.tcl runs the pa bench with the driver from signoff's rc extraction and
the switch from its schematic (design review G2's stand-in), from the run folders that the spec run
leaves, and splits the driver's VDD current by group (its output is tests/cases/standin_drv/standin.txt;
`tclsh tests/cases/standin_drv/standin.tcl` after the spec run, same tree and date). The table gives the
driver's VDD power and its groups at VPA x 0.9 and 120 ps edges, in uW.

| point | VDD power | inv0 | inv1 | inv2 | bias | PAE | turn-on |
|---|---|---|---|---|---|---|---|
| ff 85 C, 1.32 V | 738 | 87 | 159 | 360 | 130 | 35.36% | 5.36% |
| ss 85 C, 1.32 V | 569 | 75 | 150 | 266 | 76 | 34.17% | 12.53% |
| ss 85 C, 1.08 V | 246 | 37 | 84 | 86 | 37 | 33.65% | 11.49% |
| tt, 1.08 V | 301 | 44 | 100 | 113 | 43 | 36.23% | 7.80% |

The driver draws 0.738 mW on its extraction at ff 85 C, 1.32 V, VPA x 0.9, within the 0.8 mW budget,
against 1.375 mW with the class-A input stage. On the schematic the same point reads 0.612 mW. inv0's
header, footer and input stage take 87 uW and the last stage, which feeds the gate tank's loss through
Cc, 360 uW.

The table gives the attempts on the power before the record's form, each with both cells extracted in
the drive bench at ff 85 C, 1.32 V, VPA x 0.9, 120 ps, which reads more than the stand-in above, and
its duty at ss 85 C, 1.08 V, 120 ps (scratch runs as in section 2).

| form | VDD power | duty at ss 85 C, 1.08 V |
|---|---|---|
| follower and load of two fingers each | 0.906 mW | 47.59% |
| follower and load of one finger each | 0.832 mW | 46.94% |
| the same with the last stage of 10/7 fingers (inv1 3/7 by the taper with rho_max 2.5) | 0.758 mW | 43.10% (under 45%) |

These runs had the hold M0d of one 0.5 um finger and L_g of 11.67 nH. The last stage of 10/7 fingers
saves 74 uW but loses the duty at ss 85 C, 1.08 V, so the record keeps 12/9 fingers; the last stage and
Cc were not sized again for this chain otherwise.

## 7. After extraction

Row duty holds at all 24 points on the cells' extraction in the spec run, 46.17 to 52.59%. The drive
bench at ss 85 C, 1.08 V with 10 mismatch samples at each carrier edge (`signoff sim` with a scratch
copy of the limits that gives row duty `samples = 10`, `--corner ss_hot --at vdd=1.08 --samples 10`,
same tree and date) holds duty in all 20 samples: 45.11 to 47.54% at 120 ps and 45.36 to 46.66% at 25
ps. G's swing there is 0.59 to 0.70 V in 9 samples at 120 ps and 0.45 V in one (sample 1), and 0.62 to
0.68 V at 25 ps.

G's swing after extraction does not hold within 10% of the schematic's. `alclass vgpp --schematic
build/simdrv_sch/spec/drive --extracted build/signoff/classe_lv/spec/drive` (the schematic's drive runs
of section 4 against the spec run's) gives the table below, and every point lies 33 to 49% under the
schematic's swing.

| point | schematic | extracted | difference | duty, schematic | duty, extracted |
|---|---|---|---|---|---|
| tt, 1.08 V, 120 ps | 1.261 V | 0.725 V | -42.5% | 50.86% | 46.94% |
| tt, 1.2 V, 120 ps | 1.293 V | 0.779 V | -39.7% | 51.42% | 48.60% |
| tt, 1.32 V, 120 ps | 1.359 V | 0.847 V | -37.7% | 51.73% | 50.02% |
| tt, 1.08 V, 25 ps | 1.255 V | 0.716 V | -43.0% | 50.75% | 46.61% |
| tt, 1.2 V, 25 ps | 1.288 V | 0.777 V | -39.7% | 51.25% | 48.46% |
| tt, 1.32 V, 25 ps | 1.354 V | 0.844 V | -37.7% | 51.53% | 49.90% |
| ff 85 C, 1.08 V, 120 ps | 1.193 V | 0.731 V | -38.8% | 53.11% | 51.10% |
| ff 85 C, 1.2 V, 120 ps | 1.262 V | 0.794 V | -37.1% | 53.19% | 51.96% |
| ff 85 C, 1.32 V, 120 ps | 1.356 V | 0.873 V | -35.6% | 53.29% | 52.59% |
| ff 85 C, 1.08 V, 25 ps | 1.188 V | 0.725 V | -39.0% | 52.91% | 50.89% |
| ff 85 C, 1.2 V, 25 ps | 1.257 V | 0.792 V | -37.0% | 52.90% | 51.81% |
| ff 85 C, 1.32 V, 25 ps | 1.348 V | 0.869 V | -35.6% | 52.93% | 52.41% |
| ff -40 C, 1.08 V, 120 ps | 1.185 V | 0.759 V | -36.0% | 51.05% | 47.37% |
| ff -40 C, 1.2 V, 120 ps | 1.223 V | 0.800 V | -34.6% | 51.26% | 48.76% |
| ff -40 C, 1.32 V, 120 ps | 1.297 V | 0.865 V | -33.4% | 51.52% | 49.86% |
| ff -40 C, 1.08 V, 25 ps | 1.181 V | 0.754 V | -36.2% | 50.87% | 47.09% |
| ff -40 C, 1.2 V, 25 ps | 1.219 V | 0.798 V | -34.6% | 51.00% | 48.60% |
| ff -40 C, 1.32 V, 25 ps | 1.292 V | 0.862 V | -33.3% | 51.17% | 49.66% |
| ss 85 C, 1.08 V, 120 ps | 1.274 V | 0.672 V | -47.3% | 50.17% | 46.95% |
| ss 85 C, 1.2 V, 120 ps | 1.330 V | 0.731 V | -45.0% | 51.59% | 48.74% |
| ss 85 C, 1.32 V, 120 ps | 1.394 V | 0.813 V | -41.7% | 52.27% | 50.51% |
| ss 85 C, 1.08 V, 25 ps | 1.269 V | 0.648 V | -48.9% | 50.13% | 46.17% |
| ss 85 C, 1.2 V, 25 ps | 1.326 V | 0.733 V | -44.7% | 51.53% | 48.66% |
| ss 85 C, 1.32 V, 25 ps | 1.392 V | 0.814 V | -41.5% | 52.20% | 50.51% |

Both cells take part, and the gate tank is where the swing goes. With the drive deck of ss 85 C, 1.08
V, 120 ps run by hand on the chain of section 2's last row (follower of two fingers, L_g 11.67 nH), G
swung 1.21 V with both cells on the schematic, 1.09 V with the driver extracted and the switch on its
schematic, 0.88 V the other way round and 0.64 V with both extracted; the last stage's output X2 reached
1.00 V with the switch on its schematic and 0.69 V with it extracted. An AC sweep of G's impedance at
the same bias (EN high, RFIN low, 1 A into G) peaks at 2.60 GHz and 716 ohm on the schematic, 2.57 GHz
with the driver extracted, 2.36 GHz with the switch extracted and 2.34 GHz and 481 ohm with both, so the
extracted tank is tuned about 5% under 2.45 GHz and loads the last stage more, while the schematic's is
tuned 6% over it (scratch decks written from that run's deck, 2026-12-23). Two changes of the chain
moved the extracted swing at ss 85 C, 1.08 V, 120 ps by under 0.03 V from the 0.643 V of that form: the
last stage's pull-up of 12 fingers (0.651 V) and the follower of one finger (0.669 V; section 6's scratch
runs). Tuning L_g and Cc on the extracted cells is Step 3's extracted round (a later issue).

## 8. Layout

layout/driver.tcl draws the cell in Magic from the device list, 182.4 x 75.6 um (13789 um2) against
222.6 x 75.6 um (16831 um2) with the class-A input stage: Cb's 3 by 3 plates at the left, then GL's and
RK's islands, the long part of the rows (Mrp and Mrn, the replica stack under Mrs, EN's inverter) with Rr
in a resistor row under its channel, a Metal1 bar joining two VDD rails, the chain in the short part
(inv0's column with its header, footer and M0d, then one column a stage, each stage's P row just above
its own lanes), the last stage's output on a 1 um Metal4 track with a stub on every strip into its
island, Cc right after it with G's Metal2 spine at Cc's right edge and Rd under Cc, and Cr's four plates
over all. RFIN reaches both of inv0's gate columns at one x, on a straight Metal3 and Metal5 stub with a
0.5 um Metal4 track. X0, X1, X2, H0 and F0 are labelled, so that benches can probe them on the
extraction. drc, lvs and pex pass in CI's `signoff run`.

The table gives the chain's nodes in signoff's rc extraction of the driver, every capacitor on the node
in cells.spice of the spec run's drive run at ss 85 C, 1.08 V, 120 ps.

| node | capacitance | largest parts |
|---|---|---|
| RFIN | 2.68 fF | X0 1.06 fF, VSS 0.58 fF |
| X0 | 7.48 fF | VSS 1.86 fF, X1 1.37 fF, RFIN 1.06 fF, VDD 1.02 fF |
| X1 | 11.95 fF | X2 3.69 fF, VSS 3.25 fF, GL 1.72 fF, VDD 1.70 fF |
| X2 | 11.01 fF | VSS 3.74 fF, X1 3.69 fF, G 1.23 fF |
| G | 9.10 fF | VSS 6.59 fF, X2 1.23 fF, GL 1.04 fF |
| H0 | 3.76 fF | VDD 2.41 fF |
| F0 | 2.47 fF | VSS 1.75 fF |

GL's track crosses the chain's lanes to reach Rd and couples 1.7 fF to X1. About 35 by 16 um right of Cc
under Cr is empty; a 2 by 2 Cr beside Cb would shrink the cell to about 10,000 um2 with a change of the
record. Magic 8.3 dropped Rr's EXTBlock hint from the GDS in a four-stage draw (LVS failed) and kept it
when the MASKHINTS property was set a second time, so layout/driver.tcl sets it twice; the cause was not
found (doc/misses.md).

## 9. The class-A input stage (commit a1e8a46)

Until commit a1e8a46 RFIN took a 50 ohm generator at -10 to 0 dBm through Cin. inv0 was a self-biased
16/32-finger inverter with its PMOS current from a mirror (Mpb, Rpb, Cpg, Rpg), inv1 was AC-coupled by
C01 and self-biased by Rfb1, and a keeper held inv0's input near its bias while EN was low. At an
inverter's trip point, ss 85 C and 1.08 V leave about 70 mV of gate drive, so the first stages ran as a
class-A limiting amplifier whose set currents grew 2.35 times to ff 85 C, 1.32 V. That driver drew
1.375 mW on its extraction there (PAE 26.59% with the switch on its schematic), swung G by only 0.43 to
0.50 V at ss 85 C, 1.08 V after extraction, still growing at cycle 40, and held settled on the
schematic only with a Rpg that broke row quiet. Three attempts on its bias (a larger Cb, three flat
references, a leaner inv3) left it over 0.8 mW. Its study, the scripts of tests/cases/driver_study and
their outputs, are kept at commit a1e8a46; they do not run on the present driver and were removed
(design review K1).

## 10. Open

| part | state |
|---|---|
| G's swing after extraction within 10% of the schematic's at every duty point | not met: 33 to 49% under it at all 24 points (section 7) |
| the gate oxide under Step 3's tuning bound of 1.5675 V | 1.572 V on the schematic at ff 85 C, 1.32 V, VPA x 1.1 (section 5); the row's 1.65 V holds |
| turn-on at ss 85 C, 1.32 V, VPA x 0.9 and x 1.0 | 11.78 and 10.28% on the schematic; Rr is Step 3's and was tuned for the earlier driver |
| the last stage and Cc sized again for this chain | a leaner last stage lost duty at ss 85 C, 1.08 V (section 6); Cc not tried |
| a stop with the carrier high, and EN rising or falling at other phases | not run (section 3) |
