# Bench run times on the schematic and the extracted cells

Written on 2026-12-23 from the output of `make -C tests/cases/bench_times` (build/bench_times/times.txt),
at commit 44d5bb1. The decks of pa, band, quiet and the extracted drive, idle and off are the folders of
`signoff run signoff/classe_lv.toml --only spec` made at commit 997c2d8. The schematic modes, drive, idle
and off decks come from `signoff sim --schematic` runs that the Makefile makes.

## 1. Runs

Each bench's deck ran three times on the schematic cells and three times with classe_lv_drv and classe_lv_sw
replaced by signoff's rc extraction. Every run had its own folder with the kit's .spiceinit, PDK=ihp-sg13g2
and one ngspice thread, and was pinned with taskset to core 4. The runs went one at a time, and each time is
the wall time of `ngspice -b run.sp` from `/usr/bin/time -f %e`. The machine is an 8-core AMD EPYC virtual
machine with ngspice-45. Every run wrote its .dat files, and no run.log holds an error.

For pa, band, quiet and modes, the extracted variant keeps the schematic deck's run.sp and its classe_lv
subcircuit. Its classe_lv_drv and classe_lv_sw come from the cells.spice of the extracted drive run at ss_hot,
1.08 V and -10 dBm. The extracted cells are the same in all 48 extracted runs of signoff. The extracted
driver holds 177 devices, 1415 R and 643 C, and the extracted switch holds 51 devices, 849 R and 11 C. The
schematic driver holds 39 instances and the schematic switch holds 2.

The extracted .subckt lines order their ports as the schematic ones do: classe_lv_sw "D G VSS" and
classe_lv_drv "RFIN EN VDD VSS GL G". No port had to be mapped.

## 2. Run times

The table below gives the median and the range of the three wall times of one run of each bench, in
seconds, and the ratio of the extracted median to the schematic median.

| bench | point | schematic median s (range) | extracted median s (range) | ratio extracted/schematic |
|---|---|---|---|---|
| pa | ff_hot, 1.32 V, pa_scale 0.9, -10 dBm | 2.95 (2.93 to 3.01) | 56.0 (52.2 to 57.7) | 19.0 |
| band (5 transients) | ff_hot, 1.32 V, pa_scale 0.9, -10 dBm | 17.5 (15.4 to 18.6) | 269.6 (247.7 to 281.0) | 15.4 |
| quiet | ff_hot, 1.32 V, pa_scale 1.1, 0 dBm, feed_rdc_frac 0 | 2.75 (2.66 to 2.78) | 38.6 (38.2 to 38.9) | 14.0 |
| modes (2 ac sweeps) | ff_hot, 1.32 V, pa_scale 1.1, feed_rdc_frac 0 | 0.47 (0.39 to 0.49) | 15.5 (14.6 to 15.9) | 33.1 |
| drive | ss_hot, 1.08 V, -10 dBm | 2.17 (2.13 to 2.23) | 33.7 (33.1 to 36.9) | 15.5 |
| idle (op) | ff_hot, 1.32 V, pa_scale 1.1 | 0.20 (0.20 to 0.20) | 0.66 (0.65 to 0.67) | 3.3 |
| off | ss_hot, 1.08 V, 0 dBm | 1.95 (1.94 to 2.01) | 35.7 (33.0 to 37.0) | 18.3 |

The transient benches run 14 to 19 times longer on the extracted cells. The ac sweeps of modes run 33 times
longer, and the operating point of idle runs 3.3 times longer.

## 3. Repeatability

The same runs were made in four passes on the same day. Pass A ran two makes at once on cores 4 and 6.
Passes B, C and D each ran one make on core 4, and pass D is the one in section 2. In pass C another
session's simulations ran on cores 2 and 3. In pass D no other process used the machine's cores, and the
guest reported no stolen time. The table below gives the extracted medians of each pass in seconds.

| bench | pass A | pass B | pass C | pass D |
|---|---|---|---|---|
| pa | 39.0 | 38.8 | 41.1 | 56.0 |
| band | 189.2 | 188.9 | 209.1 | 269.6 |
| quiet | 31.8 | 32.1 | 36.3 | 38.6 |
| modes | 12.6 | 12.9 | 15.6 | 15.5 |
| drive | 29.5 | 30.1 | 42.1 | 33.7 |
| idle | 0.61 | 0.61 | 0.71 | 0.66 |
| off | 28.6 | 28.6 | 40.6 | 35.7 |

Passes A and B agree within 2%. Passes C and D are up to 44% slower, so the machine's speed varies from
pass to pass by more than the three runs of one pass show. The schematic medians moved in the same way,
from 2.61 to 2.95 s for pa and from 12.6 to 17.5 s for band. The ratios of section 2 stay between 14 and 19
for the transient benches in every pass.

## 4. Figures on both variants

The table below gives the figures that benches/post.tcl prints for the first run of pa, band and quiet on
each variant. The three runs of a variant give the same figures.

| bench | figure | schematic | extracted |
|---|---|---|---|
| pa | pout_dbm | -0.0093 | -1.329 |
| pa | drain_eff_pct | 50.41 | 46.62 |
| pa | pae_pct | 28.14 | 21.26 |
| pa | vpk_v | 1.056 | 0.883 |
| pa | von_pct | 2.99 | 17.95 |
| pa | settle_db | 0.0050 | 0.0110 |
| pa | settle_von_pct | 0.0104 | 0.0045 |
| pa | vgs_in_v | 1.064 | 1.045 |
| pa | vgox_v | 1.129 | 0.830 |
| pa | h2_dbc | -19.27 | -22.63 |
| pa | lock_pct | 0.0336 | 0.0253 |
| pa | ivpa_ma | 5.364 | 4.280 |
| band | pout_dbm_2p30 | 0.652 | -0.421 |
| band | pout_dbm_2p375 | 0.375 | -0.825 |
| band | pout_dbm_2p45 | -0.0093 | -1.329 |
| band | pout_dbm_2p525 | -0.468 | -1.907 |
| band | pout_dbm_2p60 | -0.977 | -2.546 |
| band | pout_span_db | 1.629 | 2.125 |
| quiet | vd_pp_mv | 1.425 | 0.152 |

On the extracted cells the switch's gate swings less (vgox_v 0.83 V against 1.13 V), the turn-on voltage
rises from 3.0% to 18.0% of the peak, and the output power falls by 1.3 dB at 2.45 GHz. The figures of
modes, drive, idle and off on both variants are in build/bench_times/times.txt. There the extracted drive
run reads no duty_pct. Its gate stays between 0.49 and 0.54 V in cycle 31, so it does not pass the switch's
threshold of 0.48 V by 0.1 V both ways.

## 5. Rerun

`make -C tests/cases/bench_times` from the project's root, after `signoff run signoff/classe_lv.toml --only
spec`, makes every deck and run again and writes build/bench_times/times.txt. `CORE=N` picks the core, and
`BENCHES="pa band"` with the target `runs` makes the runs of some benches only. One pass takes about 25
minutes on one core.
