# Crossing runs

The four locked corners tie process, supply, temperature and passives together in fixed ways. Slow is ss at 1.62 V and -20 C with high passives, fast is ff at 1.98 V and 85 C with low passives, and fast_high_passives is fast against high passives when hot. The specification's ranges allow other combinations, and a block can stop working at one of them while it passes all four corners. Before the corners count as closed, each block's shortest bench is run once at the crossings below, outside CI. Where a block stops working or misses a row there, it is mended and the case is kept as a row, or it is listed.

## Corners

| Crossing | Process | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| fast_low_supply | ff | 1.62 V | 85 C | low | Fast and hot at the low supply |
| slow_low_passives_cold | ss | 1.62 V | -20 C | low | Slow and cold against low passives, which is the low end of the tune range |
| slow_low_passives_hot | ss | 1.62 V | 85 C | low | Slow transistors hot at the low supply against low passives |
| fast_high_passives_cold | ff | 1.98 V | -20 C | high | Fast transistors against high passives when cold |

Low MIM and a cold, low res_high_po both call for a lower code, so slow_low_passives_cold calibrates to the lowest code of the four crossings. The high end of the tune range (high passives when hot) is held by the locked corner fast_high_passives.

The clock's duty cycle is also crossed. The replica integrates for one clock period with its input reversed and C_int flipped at the falling edge, so its offset cancels only to the extent that both halves are equal. The clock may have 45 to 55% duty, so the calibrate bench is run at both ends with the 20 mismatch samples of slow, where the offsets come from.

## Running them

`make crossings` runs

```
PYTHONPATH=python python3 -m powtune.crossings -j $(nproc)
```

The script writes a configuration that includes signoff/powtune.toml and adds the four crossings as corners. It then runs one `signoff sim` for each bench at all four crossings without mismatch, and one for the duty runs (calibrate at slow with 20 samples and `--at duty=0.45,0.55`), with at most as many ngspice runs at once as `-j` allows. Records and logs go to build/crossings, or to the folder given by `--out`. `--bench`, `--corner`, `--no-duty` and `--duty-only` narrow the set, and `--dry-run` prints the configuration and the commands. The whole set took 22 minutes on 8 cores (16:30 to 16:52 on the run's clock), most of it in the 42 calibrate runs of the duty set.

The script exits non-zero when a run gives no value, and also when a netlist, deck or configuration of the tree changes during a run. The decks read the upper levels (spice/*.spice) from the tree while they run, so an edit during the runs would mix two designs in one record. Keep the tree still until the runs are done.

Note that `signoff sim` judges every row at the corners it is given, including rows that the configuration holds at fewer corners. The power row binds at typical alone, so its printed miss at a crossing is not a miss of the row.

## Results

All figures are from the schematic netlists (simulated with junction areas and estimated wire loads), without mismatch unless stated. The whole set was run on the circuit of commit ec28221 (the circuit of the CI run of 911bb50, whose sign-off it shares), with `PYTHONPATH=python python3 -m powtune.crossings -j 8 --out /tmp/cross`. Every run gave figures.

Every block works at all four crossings. The rows that miss at the locked corners miss here as well: the output resistance (output_resistance) everywhere, and the saturation margin (saturation_margin) of the folding sinks when hot. Besides those, the integrator's C_eff lies 0.66 and 0.73% above the MIM of C_int at slow_low_passives_cold and slow_low_passives_hot, over the own row integrator_ceff's 0.5% (half of the plan's 1% for node parasitics and 2P), where the locked corners give -0.26 to 0.30%. The common-mode loops keep 50.7 degrees of phase margin at slow_low_passives_cold, where the deeper sense raises their crossover most.

### Transconductor (gm_cell)

The bench holds bias_gen and tune_gen as well as one cell.

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| gm at code 0 (uS) |  | 75.78 | 91.82 | 83.98 | 61.57 |
| gm at code 63 (uS) |  | 180.7 | 257.6 | 203.5 | 216.2 |
| Worst code step (%) |  | 1.98 | 2.17 | 2.01 | 2.39 |
| Delay at 4 MHz, worst code (ns) | budget 0.7 | 1.039 | 0.737 | 0.900 | 0.825 |
| Sense drop (mV) |  | 183 | 94 | 153 | 230 |
| Top current a side (uA) | at least 62 | 65.2 | 62.9 | 65.7 | 64.8 |
| Saturation margin, worst device (mV) | at least 100 (saturation_margin) | 62.5 (miss) | 101.4 | 98.6 (miss) | 69.9 (miss) |
| Common-mode shift for 1 uA into each output (mV) |  | 3.98 | 2.54 | 3.98 | 3.62 |
| Output resistance a side (MOhm) | at least 4 (output_resistance) | 0.850 (miss) | 1.541 (miss) | 1.261 (miss) | 1.056 (miss) |

The circuit of 07f8716 gave 0.75 to 0.91 ns of delay and 0.93 to 1.49 MOhm here; its top current was not printed.

### Tune DAC (tune_dac)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Current at code 0 (uA) | | 4.019 | 4.015 | 4.018 | 4.023 |
| Current at code 32 (uA) | | 12.06 | 12.05 | 12.05 | 12.07 |
| Current at code 63 (uA) | | 19.84 | 19.82 | 19.83 | 19.86 |
| Worst DNL (LSB) | at most 0.5 (dac_step) | 0.0061 | 0.0183 | 0.0184 | 0.0062 |
| Gain error (%) | | 0.021 | -0.050 | -0.012 | 0.021 |
| Offset error (%) | | 0.037 | -0.021 | 0.013 | 0.029 |
| Compliance error, 0.3 V to vdd - 0.5 V (%) | | 0.114 | 0.075 | 0.109 | 0.106 |
| Settling of a code step to 0.2% (ns) | | 9.36 | 8.97 | 8.92 | 8.34 |

### Ladder (cal_ladder)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| vrp (V) | | 0.5226 | 0.5225 | 0.5226 | 0.5231 |
| vcm (V) | | 0.4480 | 0.4478 | 0.4479 | 0.4484 |
| vrn (V) | | 0.3733 | 0.3732 | 0.3733 | 0.3737 |
| V_th/V_r against 2 (%) | within 0.25 (ladder_ratio) | 0.000 | 0.000 | 0.000 | 0.000 |
| Reference current (uA) | | 81.71 | 86.31 | 82.02 | 64.59 |
| Preload settling to 0.3 mV (ns) | | 216 | 210.3 | 224.1 | 311.6 |

### Comparator

The offset is the bisection's resolution, since the run has no mismatch.

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Offset (mV) | | -0.00061 | 0.00061 | -0.00061 | -0.00061 |
| Decision time, 1 mV (ns) | | 29.86 | 57.19 | 39.16 | 18.3 |
| Decision time, 0.1 mV (ns) | at most 100 (comparator_delay) | 31.25 | 64.27 | 42.52 | 19.5 |

### Integrator

The effective C_int follows the MIM corner (low passives at the first three crossings, high at the last).

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Effective C_int (pF) | | 14.87 | 14.90 | 14.91 | 18.60 |
| C_eff above the MIM of C_int (%) | within 0.5 (integrator_ceff) | 0.43 | 0.66 (miss) | 0.73 (miss) | -0.29 |
| Window (ns) | | 249.9 | 250 | 250 | 249.9 |
| Preload error against the taps (mV) | | 0.0148 | 0.0174 | 0.0192 | 0.0056 |
| Residue at the window start (mV) | | 0.0416 | 0.0587 | 0.058 | 0.0245 |
| Drift over a window without replica current (mV) | | 0.2824 | 0.2826 | 0.2825 | 0.2247 |
| Parasitic P a side (fF) | | 206.5 | 206.3 | 206.2 | 207.1 |

### Common-mode loops (cmfb)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Phase margin, worst loop (deg) | at least 45 (cmfb_stability) | 53.74 | 50.65 | 52.10 | 57.89 |
| Loop gain at 10 kHz, worst loop (dB) | at least 20 (cmfb_loop_gain) | 47.28 | 49.98 | 46.29 | 48.72 |

The worst loop is N2 at slow_low_passives_cold and the replica in hold at the other three. The circuit of 07f8716 gave 50.05 degrees at slow_low_passives_cold.

### Whole IP (calibrate)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Code |  | 27 | 14 | 20 | 39 |
| Cutoff (MHz) | 3.8 to 4.2 (cutoff) | 4.025 | 3.884 | 3.965 | 3.917 |
| Cutoff at the reset code (MHz) | reported | 4.355 | 5.620 | 4.856 | 3.343 |
| THD (dB) | at most -40 (thd), -42 (thd_margin), -48 stretch | -48.77 | -54.95 | -45.61 (stretch miss) | -50.82 |
| Noise (uVrms) | at most 300 (noise) | 274.1 | 269.8 | 284.4 | 215.6 |
| Worst node common mode (mV) | within 25 (node_cm) | -2.87 | -4.31 | -4.70 | 1.88 |
| Nodes against the replica's inputs in the windows (mV) | within 6 (cm_systematic) | -2.69 | -1.53 | -3.74 | -5.30 |
| Output common mode against 0.45 V (mV) | within 25 (out_cm_abs) | -6.92 | -8.58 | -8.76 | -1.33 |
| Replica common mode (mV) | within 25 (replica_cm) | 1.73 | 2.63 | 0.69 | -7.35 |
| Top current left above the signal current (uA) | at least 15 (top_current_headroom) | 30.1 | 25.9 | 30.2 | 21.4 |
| Bias settling error (mV) | within 5 (bias_settle) | -0.90 | -0.66 | -0.89 | 0.09 |
| Calibration (cycles) | at most 120 (cal_cycles) | 39.5 (13-cycle wait of that commit; 61.25 with the present 35) | 39.5 | 39.5 | 39.5 |
| Group-delay variation to 3 MHz (ns) | reported | 0.80 | 1.10 | 0.58 | 0.98 |
| Power (mW) | at most 4 at typical alone (power) | 3.439 | 3.164 | 3.375 | 4.428 |

The code spans 14 to 39 over the crossings, and slow_low_passives_cold calibrates to the lowest code. The power row binds at typical alone, so 4.43 mW at fast_high_passives_cold is not a miss of it. The circuit of 07f8716 gave codes 25, 14, 19 and 39 and THD of -45.9, -56.9, -46.4 and -46.9 dB here.

### Clock duty at slow with mismatch

Each duty ran calibrate at slow with the 20 fixed-seed mismatch samples in the set above. The 50% column is the CI run of commit 911bb50 (`signoff run`, the same samples on the same netlists). All 62 runs gave figures.

| Figure | Limit (row) | 45% | 50% | 55% |
|---|---|---|---|---|
| Codes | | 33 to 38 | 34 to 38 | 34 to 39 |
| Lowest cutoff (MHz) | at least 3.72 (cutoff_mismatch) | 3.785 (sample 10) | 3.871 (sample 10) | 3.871 (sample 10) |
| Highest cutoff (MHz) | at most 4.28 (cutoff_mismatch) | 4.174 (sample 15) | 4.174 (sample 15) | 4.177 (sample 9) |
| Samples outside 3.72 to 4.28 MHz | | 0 | 0 | 0 |
| Sigma of the cutoff over its mean (%) | at most 1.5 (cutoff_sigma) | 2.15 (miss) | 1.84 (miss) | 2.21 (miss) |
| Worst THD (dB) | at most -40 (thd_mismatch) | -42.08 (sample 2) | -42.08 (sample 2) | -42.08 (sample 2) |
| Worst node common mode (mV) | within 25 (out_cm_mismatch) | -46.7 (sample 18, miss) | -46.7 (sample 18, miss) | -46.7 (sample 18, miss) |
| Samples outside 25 mV | | 3 | 3 | 3 |
| Replica's common mode at the end of a window (mV) | | -58.8 to 28.8 | -58.9 to 28.3 | -58.9 to 28.1 |
| Least top current above the signal current (uA) | at least 5 (top_current_headroom_mismatch) | 10.8 | 10.8 | 10.8 |
| Highest noise (uVrms) | at most 300 (noise) | 220.9 | 219.5 | 219.5 |
| Largest vtune disagreement of the two decks (LSB) | at most 0.25 (the bench's own check) | 0.012 | 0.013 | 0.013 |

Without mismatch the 55% duty gives code 36 and 3.990 MHz, as at 50%, and the 45% duty ends one code lower, at 35 and 3.900 MHz. Under mismatch the duty moves the code by one LSB in four samples at each end (3, 4, 10 and 19 down at 45%; 3 and 4 down, 9 and 12 up at 55%) and by no more, and every sample stays inside the cutoff window. On the circuit of 07f8716 the duty moved seven samples by one LSB, with its lowest cutoff at 3.729 MHz (sample 13) at every duty; on the circuit of ae0ba71 three samples were outside the window at 45% and two at 55%. The replica's offset cancels between the two halves of the window only as far as the halves are equal. The duty's code steps are part of the spread that cutoff_sigma judges at 50%. On the first cut (commit 984e885) five samples were outside the window at both duties, with nodes up to 278 mV from vcm.
