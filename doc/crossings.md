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

The script writes a configuration that includes signoff/powtune.toml and adds the four crossings as corners. It then runs one `signoff sim` for each bench at all four crossings without mismatch, and one for the duty runs (calibrate at slow with 20 samples and `--at duty=0.45,0.55`), with at most as many ngspice runs at once as `-j` allows. Records and logs go to build/crossings, or to the folder given by `--out`. `--bench`, `--corner`, `--no-duty` and `--duty-only` narrow the set, and `--dry-run` prints the configuration and the commands. The whole set takes about 25 minutes on 8 free cores, most of it in the 42 calibrate runs of the duty set.

The script exits non-zero when a run gives no value, and also when a netlist, deck or configuration of the tree changes during a run. The decks read the upper levels (spice/*.spice) from the tree while they run, so an edit during the runs would mix two designs in one record. Keep the tree still until the runs are done.

Note that `signoff sim` judges every row at the corners it is given, including rows that the configuration holds at fewer corners. The power row binds at typical alone, so its printed miss at a crossing is not a miss of the row.

## Results

All figures are from the schematic netlists (simulated with junction areas and estimated wire loads), without mismatch unless stated. The set was first run on the design of commit 984e885 with `-j 8 --out /tmp/runs/crossings`. The common-mode amplifier of gm_cell and the top-source reference of bias_gen were then redesigned (commit 8d0067a), so gm_cell, cmfb and calibrate were run again on the circuit of commit ae0ba71 with `--no-duty --bench gm_cell --bench cmfb --bench calibrate -j 8 --out /tmp/runs/crossings_final`. The tables of those three benches give the final circuit. tune_dac, cal_ladder, comparator and integrator did not change and keep the figures of the first run. The duty runs were made on the first circuit and again on the final one. A value marked (miss) misses the row named beside it, and (stretch miss) misses a stretch row, which gates nothing.

Every block works at all four crossings. On the final circuit only the output resistance (output_resistance) is missed there, as it is at the locked corners. On the first circuit the common-mode loops' phase margin was missed at slow_low_passives_cold (36 degrees); the final amplifier gives 58.9 degrees there.

### Transconductor (gm_cell)

The bench holds bias_gen and tune_gen as well as one cell.

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| gm at code 0 (uS) |  | 76.50 | 90.97 | 84.74 | 60.46 |
| gm at code 63 (uS) |  | 183.6 | 260.8 | 207.6 | 218.1 |
| Worst code step (%) |  | 2.04 | 2.25 | 2.12 | 2.47 |
| Delay at 4 MHz, worst code (ns) |  | 0.911 | 0.755 | 0.887 | 0.751 |
| Common-mode shift for 1 uA into each output (mV) |  | 8.47 | 6.36 | 8.85 | 8.42 |
| Output resistance a side (MOhm) | at least 4 (output_resistance) | 0.921 (miss) | 1.478 (miss) | 1.235 (miss) | 1.164 (miss) |

Final circuit, /tmp/runs/crossings_final/gm_cell.

### Tune DAC (tune_dac)

No row is held on this bench. The figures are printed for comparison with the locked corners.

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| Current at code 0 (uA) | 4.025 | 4.015 | 4.02 | 4.026 |
| Current at code 32 (uA) | 12.07 | 12.04 | 12.06 | 12.08 |
| Current at code 63 (uA) | 19.86 | 19.81 | 19.83 | 19.88 |
| Worst DNL (LSB) | 0.01076 | 0.04988 | 0.06308 | 0.007847 |
| Gain error (%) | 0.07527 | -0.147 | -0.05775 | 0.03487 |
| Offset error (%) | 0.1334 | -0.05978 | 0.04455 | 0.04977 |
| Compliance error, 0.3 V to vdd - 0.5 V (%) | 0.3701 | 0.1933 | 0.356 | 0.1409 |
| Settling of a code step to 0.2% (ns) | 10.19 | 9.857 | 9.512 | 8.623 |

### Ladder (cal_ladder)

No row is held on this bench.

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| vrp (V) | 0.5226 | 0.5225 | 0.5226 | 0.5231 |
| vcm (V) | 0.448 | 0.4478 | 0.4479 | 0.4484 |
| vrn (V) | 0.3733 | 0.3732 | 0.3733 | 0.3737 |
| Threshold span over reference span | 2 | 2 | 2 | 2 |
| Reference current (uA) | 81.71 | 86.31 | 82.02 | 64.59 |
| Preload settling to 0.3 mV (ns) | 216 | 210.3 | 224.1 | 311.6 |

### Comparator

No row is held on this bench. The offset is the bisection's resolution, since the run has no mismatch.

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| Offset (mV) | -0.00061 | 0.00061 | -0.00061 | -0.00061 |
| Decision time, 1 mV (ns) | 29.86 | 57.19 | 39.16 | 18.3 |
| Decision time, 0.1 mV (ns) | 31.25 | 64.27 | 42.52 | 19.5 |

### Integrator

No row is held on this bench. The effective C_int follows the MIM corner (low passives at the first three crossings, high at the last).

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| Effective C_int (pF) | 14.87 | 14.9 | 14.91 | 18.6 |
| Window (ns) | 249.9 | 250 | 250 | 249.9 |
| Preload error against the taps (mV) | 0.0148 | 0.0174 | 0.0192 | 0.0056 |
| Residue at the window start (mV) | 0.0416 | 0.0587 | 0.058 | 0.0245 |
| Drift over a window without replica current (mV) | 0.2824 | 0.2826 | 0.2825 | 0.2247 |
| Parasitic P a side (fF) | 206.5 | 206.3 | 206.2 | 207.1 |

### Common-mode loops (cmfb)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Phase margin, worst loop (deg) | at least 45 (cmfb_stability) | 61.23 | 58.93 | 60.02 | 66.25 |
| Loop gain at 10 kHz, worst loop (dB) | at least 20 (cmfb_loop_gain) | 41.84 | 43.21 | 38.80 | 43.23 |

Final circuit, /tmp/runs/crossings_final/cmfb. The first circuit gave 36.1 degrees on N2 at slow_low_passives_cold, with its crossover at 12.9 MHz: low passives shrink the common-mode load there, and its loop gain was set by a fixed mirror. The final amplifier's crossover is set by its lag network.

### Whole IP (calibrate)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Code |  | 25 | 14 | 19 | 39 |
| Cutoff (MHz) | 3.8 to 4.2 (cutoff) | 3.973 | 3.906 | 4.002 | 3.937 |
| Cutoff at the reset code (MHz) | reported | 4.442 | 5.723 | 5.020 | 3.342 |
| THD (dB) | at most -40 (thd), -48 stretch | -46.42 (stretch miss) | -56.62 | -46.13 (stretch miss) | -47.29 (stretch miss) |
| Noise (uVrms) | at most 300 (noise) | 273.1 | 264.6 | 276.7 | 212.8 |
| Worst node common mode (mV) | within 25 (node_cm), within 6 (cm_systematic) | 4.73 | -0.80 | -0.90 | 5.91 |
| Replica common mode (mV) | within 25 (replica_cm) | 7.02 | 0.42 | 1.99 | 9.14 |
| Bias settling error (mV) | within 5 (bias_settle) | 0.017 | -0.042 | 0.015 | 0.108 |
| Calibration (cycles) | at most 120 (cal_cycles) | 39.5 | 39.5 | 39.5 | 39.5 |
| Group-delay variation to 3 MHz (ns) | reported | 0.71 | 0.98 | 0.57 | 0.97 |
| Power (mW) | at most 4 at typical alone (power) | 3.483 | 3.206 | 3.451 | 4.427 |

Final circuit, /tmp/runs/crossings_final/calibrate. The code spans 14 to 39 over the crossings, and slow_low_passives_cold calibrates to the lowest code. The power row binds at typical alone, so 4.43 mW at fast_high_passives_cold is not a miss of it.

### Clock duty at slow with mismatch

Each duty ran calibrate at slow with the 20 fixed-seed mismatch samples, on the final circuit (the tree of commit a2762d7, whose cells are those of ae0ba71), with `--duty-only -j 4 --out /tmp/runs/crossings_duty`. The 50% column is a run of the same bench on the same tree, `signoff sim signoff/powtune.toml calibrate --corner slow --samples 20 -j 8 --out /tmp/runs/slow20`. All 60 runs gave figures.

| Figure | Limit (row) | 45% | 50% | 55% |
|---|---|---|---|---|
| Codes | | 31 to 35 | 31 to 35 | 31 to 36 |
| Lowest cutoff (MHz) | at least 3.72 (cutoff_mismatch) | 3.545 (miss) | 3.545 (miss) | 3.545 (miss) |
| Highest cutoff (MHz) | at most 4.28 (cutoff_mismatch) | 4.236 | 4.236 | 4.236 |
| Samples outside 3.72 to 4.28 MHz | | 3 (samples 10, 13, 18) | 1 (sample 10) | 2 (samples 10, 13) |
| Worst THD (dB) | at most -40 (thd_mismatch) | -23.03 (miss) | -23.03 (miss) | -23.03 (miss) |
| Samples above -40 dB | | 6 | 6 | 6 |
| Worst node common mode (mV) | within 25 (out_cm_mismatch) | -120.5 (miss) | -120.3 (miss) | -120.2 (miss) |
| Samples outside 25 mV | | 16 | 16 | 16 |
| Replica's common mode at the end of a window (mV) | | -265.6 to 48.4 | -265.9 to 48.5 | -266.1 to 48.6 |
| Highest noise (uVrms) | at most 300 (noise) | 231.9 | 231.5 | 231.5 |
| Largest vtune disagreement of the two decks (LSB) | at most 0.25 (the bench's own check) | 0.022 | 0.021 | 0.023 |

Without mismatch both duties give code 34 and 3.987 MHz, as at 50%. Under mismatch the duty moves the code by one LSB in seven samples, and by three in sample 18 (31 at 45%, 34 at 50%, 35 at 55%), whose filter nodes sit 120 mV below vcm. The replica's offset cancels between the two halves of the window only as far as the halves are equal, so the larger the replica's common-mode error, the more the duty counts. Sample 13 sits at 3.722 MHz at 50% and falls to 3.640 MHz at both duties, and sample 18 to 3.588 MHz at 45%. The misses therefore come from the common-mode spread under mismatch (Design failures, node common mode under mismatch), which the duty then widens. They are listed in signoff/pending.

On the first circuit (commit 984e885) the same runs put five samples outside the cutoff window at both duties, with nodes up to 278 mV from vcm (/tmp/runs/crossings/duty and /tmp/runs/crossings/duty_055).
