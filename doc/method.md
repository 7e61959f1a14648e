# alclass method: Step 0 and Step 1

The tool sizes classe_lv in the steps of "A Monolithic X-band Class-E Power Amplifier" (Tayrani), section
II. Step 0 measures the switch device in the kit's models. Step 1 is the paper's closed form (section II,
Step 1), with the readings given in section 3 below. The design targets are `design/spec.tcl`, which a
test holds equal to or stricter than the locked specification. Every figure quoted on this page comes from
`make characterise step1` at commit 9228673 (2026-12-21), and
the same lines stand in design/device_lv_nmos.csv and design/step1.txt.

## 1. Step 0: the switch finger (`alclass characterise`)

The switch is one sg13_lv_nmos of the size record's fingers (50 fingers of 5 um, L 0.13 um). Step 0
simulates that device whole at each corner of the specification and divides every figure by the finger
count, so each value of the table is per finger. A lone finger (ng = 1) would read 4.66 fF of drain
capacitance at tt and 0.36 V against 2.90 fF for a finger of the switch, because its drain diffusion is
not shared with a neighbour. Between 20 and 100 fingers the per-finger value moves by 1.4% (test
device-21, deck tests/cases/device/finger_count.sp).

The corners are those of the specification: tt at 27 C, ff at 85 C and at -40 C, ss at 85 C, each with
the kit's `cornerMOSlv.lib` section of its process. Source and bulk are at 0 V. The table holds the figures
below, each at the bias given.

| figure | bias | how it is obtained |
|---|---|---|
| cds_ac | V_gs 0, V_ds from 0 to V_pk in steps of VPA/4 | small-signal, -Im(Y_dd)/omega at 2.45 GHz |
| cds_q | V_gs 0, V_ds 0 to V_pk | the charge over 0 to V_pk per volt: the trapezoid integral of cds_ac over V_pk |
| imax | V_gs 1.08 V and 1.2 V, V_ds 1.2 V | operating point |
| ron | V_gs 1.08 V and 1.2 V, V_ds 50 mV | V_ds over the drain current |
| cgg | V_gs 0 to 1.2 V, V_ds 0 | gate charge per volt, the trapezoid integral of the small-signal C_gg at 2.45 GHz in 0.1 V steps |
| vth | V_ds = VPA | the gate voltage where the drain current is 1% of imax at V_gs 1.2 V, V_ds 1.2 V (DC sweep in 1 mV steps) |

V_pk is k_pk VPA, the peak of the ideal class-E drain voltage at the first supply choice of section 2
(3.56 x 0.36 V = 1.2816 V). C_gg is taken with the drain at 0 V because the class-E switch turns on and
off while its drain voltage is near zero.

Per finger at tt the table gives cds_q 2.754 fF, imax 1.722 mA at V_gs 1.08 V, ron 153.3 ohm at V_gs
1.08 V, cgg 6.471 fF and vth 0.477 V. The slowest corner, ss at 85 C, gives imax 1.304 mA and ron
182.2 ohm at V_gs 1.08 V.

## 2. The first drain supply

The drain-source rating of sg13_lv is 1.5 V ("SG13G2_dev Spice model library", MOS corners, low-voltage
header). The SG13G2 Process Specification, Rev. 1.2, section 2.1, allows VGS up to 1.65 V at 125 C, and
the lower value binds. The supply is chosen 5% below the rating at the highest drain supply
(pa_scale 1.1):

    VPA = floor_10mV(1.425 V / (1.1 k_pk))

Until Step 2 measures k_pk from its own runs, k_pk is the ideal class-E value 3.56, which gives
VPA = floor_10mV(0.3639 V) = 0.36 V and a peak of 1.410 V at pa_scale 1.1.

## 3. Step 1: the closed-form network (`alclass step1`)

### 3.1 The output power target and R_opt

The ideal class-E relations give P = 0.5768 VPA^2 / R_opt. Step 1 aims at the stretch output power,
0 dBm, at the lowest drain supply (VPA x 0.9), with a 3 dB allowance for the switch, inductor and driver
losses that the ideal relations leave out. The ideal power there is therefore +3 dBm (1.995 mW), and

    R_opt = 0.5768 (0.324 V)^2 / 1.995 mW = 30.35 ohm.

The binding output power row (-3 dBm) then has a further 3 dB of margin. The class-E shunt capacitance is
C_s = 0.1836 / (omega R_opt) = 0.393 pF, and the peak switch current is 2.862 I_DC = 1.65 VPA / R_opt
(19.58 mA at 0.36 V, 21.54 mA at pa_scale 1.1).

### 3.2 Readings of the paper's Step 1

The paper prints its Step 1 expressions without every symbol defined. The tool reads them as follows and
prints the same readings at the top of design/step1.txt.

| symbol or expression | reading | reason |
|---|---|---|
| f_max = I_max/(56.5 C_ds) | f_max = I_max/(56.5 C_ds V_DD) | The printed form is short of a voltage, and the text says that f_max needs C_ds and V_ds. From the ideal relations (peak switch current 2.862 I_DC, P = 0.5768 V_DD^2/R, C_s = 0.1836/(omega R)), 2 pi 2.862 0.5768/0.1836 = 56.5. The two forms agree at V_DD = 1 V, and both are printed. |
| f_max as a rule | a feasibility check, f0 <= f_max | With C_ds and I_max per finger, f_max does not depend on the width, so it cannot size the switch. |
| V_DD in f_max | VPA at pa_scale 1.1 | The highest drain supply gives the least f_max. |
| theta (unsubscripted, in L) | theta0 = 49.05 degrees | It is the only angle defined. |
| C_ds in L and C | the whole shunt capacitance C_s = device C_ds + Csh | The network is sized for the class-E C_s, which the device's own capacitance only partly supplies. |
| omega in L and C | 2 pi f0 | The printed omega = 2 pi f_max would size the network for a frequency at which the amplifier does not run. |

Read so, the two expressions form an L-section. A shunt C across R = 50 ohm and a series L turn R into
Z_opt = (k0/(omega C_s)) e^(j theta0), with k0 = 0.28. This needs R_opt = k0 cos(theta0)/(omega C_s) < R,
and Step 1 stops with that message otherwise. The sympy check (tests/check/step1_sympy.py) shows the
transformation symbolically for every R above R_opt. Note that the paper's 0.1836 and k0 cos(theta0) =
0.18350 differ by 0.05%, so the real part of Z_opt is 30.33 ohm where R_opt is 30.35 ohm.

### 3.3 Results

Step 1 gives the network below at 2.45 GHz.

| quantity | value |
|---|---|
| R_opt | 30.35 ohm |
| C_s | 0.393 pF |
| Z_opt | 30.33 + j34.96 ohm |
| series L (L_s) | 3.857 nH |
| shunt C (Cp) | 1.046 pF |
| least f_max, at ss 85 C | 20.9 GHz, so f0 = 2.45 GHz is feasible |
| device C_ds of the record's 50 fingers at tt (cds_q) | 0.138 pF |
| Csh = C_s - C_ds, before the drain wiring | 0.255 pF |

The drain wiring of the switch cell adds about 139 fF from D to VSS (pex of classe_lv_sw), which Step 2
counts in C_s.

### 3.4 The switch width checks

Step 3 will choose the switch width for PAE and then hold it to two checks, which Step 1 already applies
to the record's switch (procedure `::alclass::step1::width_check`). Each check is taken at its worst
corner, with V_gs at the lowest VDD (1.08 V), which is the switch's gate drive at the worst point.

| check | bound | the record's 50 fingers |
|---|---|---|
| on-resistance | R_on <= 0.1 R_opt = 3.035 ohm | 3.644 ohm at ss 85 C: not met |
| saturation current at V_gs 1.08 V, V_ds 1.2 V | >= 1.5 x 1.65 VPA x 1.1 / R_opt = 32.31 mA | 65.2 mA at ss 85 C: met |

The peak current is taken at the highest drain supply (pa_scale 1.1), where it is largest. The record's
switch (the plan's feasibility deck) is 21% too narrow for the on-resistance check at Step 1's R_opt, so
Step 3 must widen it (61 fingers would hold the bound). The width checks refuse the first design review's
case (VPA 0.36 V, R_opt 35 ohm, 7 fingers of 5 um) on both bounds.
