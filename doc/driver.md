# classe_lv_drv: the gate driver

The driver takes the carrier at RFIN and drives the switch's gate G through a resonant gate network. It
is built from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd only. Its devices and their sizes come from
design/classe_lv.design through `::alclass::driver::devices` (tcl/alclass/driver.tcl), which writes
netlist/classe_lv_drv.spice. The layout is drawn by layout/driver.tcl from the same device list. The sizes in the record are first sizes from the plan's scratch driver
(finding F5), scaled to the record's 50-finger switch; the sizing by simulation that the driver issue asks
for is not built yet (section 4).

## 1. Ports and circuit

The ports are listed below in their order.

| port | function |
|---|---|
| RFIN | carrier from the 50 ohm generator, AC-coupled by Cin into inv0 |
| EN | high transmits; low holds the chain at a rail, GL low and so G low |
| VDD | supply of the chain and the replica, 1.2 V +-10% |
| VSS | ground |
| GL | the gate inductor's end away from G: the decoupled bias node (shunt form) |
| G | switch gate, fed through Cc from the last inverter |

The chain has four stages. inv0 is self-biased through the rppd Rfb and a pass gate that EN opens, and it
is power-gated by a header (on ENB) and a footer (on EN), each twice the stage's width. inv1 is gated the
same way, so inv0 and inv1 share one trip point, and a pull-up on EN holds its output high while EN is
low. inv2 and the last stage inv3 are plain inverters, and inv3's pull-up is the weaker device, as
finding F5 found. inv0's input net IN0 is held near its bias point by a keeper (a diode-connected pair of
0.15/2 um devices) and never tied to a rail.

L_g (a port pair, the Q = 15 model in every bench) runs from G to GL. The rppd Rd across it damps the gate
tank. GL carries the bias from a replica, an sg13_lv_nmos of the switch's finger and length, fed from VDD
through the rppd Rr and a PMOS switch on ENB, and decoupled by the cap_cmim Cb. With EN low the switch is
off, an NMOS on ENB pulls GL low, and G follows through L_g.

L_g resonates the switch's gate capacitance in series with Cb, L_g = (1/C_gg + 1/C_b)/omega^2
(`::alclass::driver::l_gate`). For the record's 50 fingers at tt, C_gg is 0.3236 pF and 1/(omega^2 C_gg)
is 13.04 nH, which tests/driver.test (driver-7) holds against a hand calculation; Cb of 26 x 26 um
(1.018 pF) adds 4.22 nH, so design/classe_lv.params.spice gives l_gate = 17.19 nH.

## 2. Idle and off state on the schematic

The idle bench (benches/idle.sp) holds EN low with RFIN quiet and reads the supply current from VDD and
VPA at the operating point (row idle_current, VPA x 1.1). The off bench (benches/off.sp) holds EN low while
a 0 dBm carrier runs 40 cycles and reads the output power at 2.45 GHz over cycles 31 to 40 (row
isolation). Both instantiate the driver and switch cells with Step 2's network and the Q = 15 inductors.
The figures below are from `signoff sim signoff/classe_lv.toml idle --schematic` and `... off
--schematic` at commit c2e4b05 (2026-12-22), the largest over the three VDD points of each corner.

| corner | idle current, largest | limit | output power with EN low, largest | limit |
|---|---|---|---|---|
| tt | 0.96 uA | 5 uA | -104.7 dBm | -40 dBm |
| ff 85 C | 1.62 uA | 5 uA | -105.1 dBm | -40 dBm |
| ff -40 C | 1.61 uA | 5 uA | -105.3 dBm | -40 dBm |
| ss 85 C | 0.61 uA | 5 uA | -105.0 dBm | -40 dBm |

With EN low and the 0 dBm carrier, inv0's input swung from -0.30 to 0.97 V at ff 85 C and 1.08 V while G
stayed within 50 uV of ground (the same run's off.dat).

On the cells' extracted netlists (signoff's rc extraction of classe_lv_drv and classe_lv_sw, with the
bench's ideal Cb, Cp and inductors), `signoff run signoff/classe_lv.toml --only spec` on the working tree
that became commit c101a08 (2026-12-22) gave the figures below; both rows pass at every corner and VDD
point.

| row | worst figure | where | limit |
|---|---|---|---|
| idle_current | 1.624 uA | ff 85 C, VDD 1.32 V, VPA x 1.1 | 5 uA |
| isolation | -46.9 dBm | ss 85 C, VDD 1.08 V, 0 dBm | -40 dBm |

The isolation falls from -104.7 dBm on the schematic to -46.9 dBm, because the extracted wiring couples
the carrier past the gated chain, so it holds by 6.9 dB. The whole block's layout will add its own
wiring.

## 3. First points of the gate drive

tests/cases/driver_study runs the driver with the switch cell, Step 2's network at VPA 0.35 V, a 17 nH
L_g and the pa bench's timeline (`make -C tests/cases/driver_study`, at commit c2e4b05, 2026-12-22; its
output is tests/cases/driver_study/results.txt). Step 2's Csh above the record's and the drain wiring
enter as one ideal capacitor, because Step 3, which sizes the block's Csh, is not built. The points
change the record's inv3 to 4 PMOS fingers, Cc to 14 x 14 um and the replica to 4 fingers. The "dc" points
use the committed circuit; the "ac" points couple inv1 through 6 x 6 um and bias it by its own 20 kohm,
as a trial. The figures are read as measure.tcl defines them.

| point | corner, VDD, pin | duty | PAE | Pout | turn-on | VDD power |
|---|---|---|---|---|---|---|
| dc_tt | tt, 1.2 V, -10 dBm | 48.2% | 29.5% | -1.46 dBm | 31.5% | 0.341 mW |
| dc_ss_108 | ss 85 C, 1.08 V, -10 dBm | 0% | -69% | -75.9 dBm | none | 0.089 mW |
| ac_tt | tt, 1.2 V, -10 dBm | 50.0% | 31.6% | -1.00 dBm | 31.8% | 0.313 mW |
| ac_ff_hot | ff 85 C, 1.32 V, -10 dBm | 49.1% | 28.9% | -0.83 dBm | 31.3% | 0.592 mW |
| ac_ff_cold | ff -40 C, 1.32 V, -10 dBm | 48.4% | 32.7% | -0.16 dBm | 28.1% | 0.570 mW |
| ac_ss_108 | ss 85 C, 1.08 V, -10 dBm | 30.3% | -29% | -20.4 dBm | 83.4% | 0.112 mW |
| ac_ss_132 | ss 85 C, 1.32 V, -10 dBm | 51.0% | 32.2% | -0.76 dBm | 29.5% | 0.371 mW |
| acw_ss_108 | ss 85 C, 1.08 V, -10 dBm, inv0 and inv1 doubled | 44.5% | 1.3% | -9.52 dBm | 52.9% | 0.215 mW |

The points show three things. First, the chain does not switch at ss 85 C and VDD 1.08 V: at the trip
point near VDD/2 the input stages have about 70 mV of gate drive over the threshold, and their gain at
2.45 GHz is near 1. Doubling inv0 and inv1 brings the duty to 44.5%, still under the row's 45%. Second,
with inv1 directly coupled, the offset of inv0's output from inv1's trip point stops the chain at that
corner, which the AC-coupled inv1 avoids. Third, the turn-on of 28 to 44% where the chain switches is
Step 2's network on the transistor, which Step 3 retunes (finding F2); the PAE of these points says
nothing yet about the tuned block.

## 4. Not built yet

The following parts of the driver issue are not built. Each stays in signoff/pending or doc/misses.md.

| part | state |
|---|---|
| sizing by simulation (the smallest chain that holds the duty at every corner, VDD and drive level; the VDD power budget) | not built; the record holds first sizes |
| the drive bench and row duty | not built; the study above shows duty 30% at ss 85 C, 1.08 V |
| the layout of classe_lv_drv | built by layout/driver.tcl (89.5 x 27.2 um, 2433 um2): drc, lvs and pex pass; Rd sets its width and Cb its height |
| soft start and the start-up gate-oxide figure (S3) | not built |
| mismatch of inv0 and inv1 at ss 85 C (F5) | not run |
| run time on extracted netlists (S2) | not measured |
| the VDD power split by stage against the output power and the tank's loss (O2, F1, F3) | not built |
