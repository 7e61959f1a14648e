# Second review of the plan: case decks

Small ngspice decks that each show one case of the issue "Cases from a second review of the plan"
(cases numbered as there). They are not product benches. Case 4 (the RF drive level at RFIN) has
no deck: it needs the input buffer, which is not built yet. Corner tt (`mos_tt`, `cap_typ`), switch cell `netlist/classe_lv_sw.spice` (one
sg13_lv_nmos w=250u l=0.13u ng=50, plus Csh cap_cmim 8.9u x 8.9u), ideal gate pulse
0 to 1.2 V at 2.45 GHz, 50 % duty, 20 ps edges, maximum time step 1 ps, 40 RF cycles with
the figures taken over the last 10.

Stand-in load network, the same in every deck unless a deck says otherwise: VPA = 0.36 V;
L_f = 10 nH from VPA to D; L_s = 3.84 nH from D to LX; Cb = 5 pF from LX to OUT;
Cp = 1.06 pF from OUT to ground; R_L = 50 ohm. Each inductor is L in series with
R = 2*pi*2.45e9*L/15 (Q = 15 at 2.45 GHz; the model keeps that R at DC).

| deck | shows |
| --- | --- |
| `case1_idle_high.sp` | DC operating point with G held at 1.2 V: VPA current, drain voltage (knob `lf`) |
| `case2_start.sp` | G rests at 1.2 V or 0 V for 5 ns, then 40 carrier cycles: v(D) peak at the start and in steady state, mean VPA current (knobs `gidle`, `lf`) |
| `case3_feed_rdc.sp` | steady state with L_f's DC resistance 10.26 ohm (Q = 15 model) or 1 ohm with the same impedance at 2.45 GHz (knobs `feed`, `vpa`) |
| `case5_csw.sp` | small-signal drain capacitance of the cell (gate at 0 V) at 2.45 GHz against V_D: the C_s the network sees |
| `case5_harmonics.sp` | Pout = mean(v(OUT)^2)/50 against the f0 part from one-bin DFTs (knobs `ropt`, `cadd`, `cbcomp`) |

Rerun all of them (about 15 s): `make -C tests/cases/review2`. Each run goes to
`build/review2/RUN/` (deck with its knobs set, the kit's `.spiceinit`, `ngspice.log`,
`result.txt`); `build/review2/results.txt` collects every figure and is printed at the end.
One run by hand: copy the deck to `build/review2/RUN/deck.sp`, copy
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` beside it, and
`cd build/review2/RUN && PDK=ihp-sg13g2 ngspice -b deck.sp`.

## Results

2026-12-21, ngspice-45, `make -C tests/cases/review2`.

Case 1, idle with G high (DC operating point), against the mean VPA current while transmitting
(case 2 steady state, same L_f):

| L_f | R of L_f | I(VPA) idle | v(D) idle | P(VPA) idle | I(VPA) transmitting | idle / transmitting |
| --- | --- | --- | --- | --- | --- | --- |
| 10 nH | 10.26 ohm | 27.9 mA | 74 mV | 10.0 mW | 5.24 mA | 5.3 |
| 3 nH | 3.08 ohm | 58.4 mA | 180 mV | 21.0 mW | 4.79 mA | 12.2 |

The switch's on-resistance at these points is 2.7 ohm and 3.1 ohm.

Case 2, max v(D) after the carrier starts (steady state = last 10 of 40 cycles):

| L_f | G idle | first 5 cycles | in cycle | steady state | start over steady |
| --- | --- | --- | --- | --- | --- |
| 10 nH | 1.2 V | 3.149 V | 1 | 1.518 V | +1.632 V (+108 %) |
| 10 nH | 0 V | 1.534 V | 4 | 1.518 V | +0.016 V (+1.1 %) |
| 3 nH | 1.2 V | 5.282 V | 1 | 1.951 V | +3.331 V (+171 %) |
| 3 nH | 0 V | 2.047 V | 1 | 1.951 V | +0.096 V (+4.9 %) |

Every start exceeds 1.5 V; so does every steady state of this network. No later cycle of the
start (cycles 1 to 30) is higher than the first 5; cycles 20 to 30 peak as the last 10 do.

Case 3, L_f's DC resistance (steady state):

| feed network | VPA | mean v(D)/VPA | peak v(D) | k_pk | I(VPA) | Pout |
| --- | --- | --- | --- | --- | --- | --- |
| Q = 15 model, 10 nH + 10.26 ohm | 0.36 V | 0.851 | 1.518 V | 4.22 | 5.24 mA | 0.74 mW |
| 1 ohm DC: 10.036 nH with 2568 ohm across it, then 1 ohm | 0.36 V | 0.983 | 1.671 V | 4.64 | 5.96 mA | 0.97 mW |
| Q = 15 model | 0.396 V | 0.854 | 1.626 V | 4.11 | 5.64 mA | 0.89 mW |
| 1 ohm DC | 0.396 V | 0.984 | 1.831 V | 4.62 | 6.42 mA | 1.16 mW |

The 1 ohm network has the Q = 15 model's impedance at 2.45 GHz (10.26 + j153.9 ohm).

Case 5, harmonics in Pout (steady state). The cell's drain capacitance at 2.45 GHz is
0.278 / 0.265 / 0.248 / 0.237 pF at V_D = 0 / 0.36 / 1.0 / 1.5 V, so the cell alone gives the
C_s of R_opt = 45 ohm (0.265 pF); R_opt = 30 ohm needs 0.398 pF (ideal 0.132 pF added in the
rows that say so). L-sections by the formula in the deck; Cb's -13.0 ohm at f0 is left out of
L_s as in the given network, except in the rows marked "Cb absorbed".

| network | Cp | L_s | C added | Pout_total | Pout_f0 | not at f0 | h2 | h3 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| as given (R_opt about 30 ohm) | 1.06 pF | 3.84 nH | 0 | 0.738 mW | 0.562 mW | 23.8 % | -6.3 dB | -11.4 dB |
| R_opt 45 ohm | 0.433 pF | 4.343 nH | 0 | 0.969 mW | 0.691 mW | 28.7 % | -5.5 dB | -9.4 dB |
| R_opt 45 ohm, Cb absorbed | 0.433 pF | 5.187 nH | 0 | 1.056 mW | 0.799 mW | 24.3 % | -6.0 dB | -11.9 dB |
| R_opt 30 ohm, C_s 0.398 pF | 1.061 pF | 3.837 nH | 0.132 pF | 1.302 mW | 1.208 mW | 7.2 % | -11.7 dB | -19.8 dB |
| R_opt 30 ohm, C_s 0.398 pF, Cb absorbed | 1.061 pF | 4.681 nH | 0.132 pF | 1.434 mW | 1.341 mW | 6.5 % | -11.9 dB | -23.1 dB |

Check on the DFT: the powers at f0, 2f0 and 3f0 add up to Pout_total within 0.5 % in every row (the rest is 4f0 and above).
