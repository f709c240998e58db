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

The script writes a configuration that includes signoff/powtune.toml and adds the four crossings as corners. It then runs one `signoff sim` for each bench at all four crossings without mismatch, and one for the duty runs (calibrate at slow with 20 samples and `--at duty=0.45,0.55`), with at most as many ngspice runs at once as `-j` allows. Records and logs go to build/crossings, or to the folder given by `--out`. `--bench`, `--corner`, `--no-duty` and `--duty-only` narrow the set, and `--dry-run` prints the configuration and the commands. The whole set takes about 30 minutes on 6 cores, most of it in the 42 calibrate runs of the duty set.

The script exits non-zero when a run gives no value, and also when a netlist, deck or configuration of the tree changes during a run. The decks read the upper levels (spice/*.spice) from the tree while they run, so an edit during the runs would mix two designs in one record. Keep the tree still until the runs are done.

Note that `signoff sim` judges every row at the corners it is given, including rows that the configuration holds at fewer corners. The power row binds at typical alone, so its printed miss at a crossing is not a miss of the row.

## Results

All figures are from the schematic netlists (simulated with junction areas and estimated wire loads), without mismatch unless stated. The whole set was run on the circuit of commit 07f8716, whose CMFB sense current is one and a half times bias_gen's, with `PYTHONPATH=python python3 -m powtune.crossings -j 6 --out /tmp/wtx/build/crossings`. Every run gave figures. Earlier circuits were run as well: the first cut (commit 984e885) and the circuit of commit ae0ba71, which had the sense current of bias_gen itself. Where they differ from the tables below, this is said under the table. A value marked (miss) misses the row named beside it, and (stretch miss) misses a stretch row, which gates nothing.

Every block works at all four crossings. Only the output resistance (output_resistance) is missed there, as it is at the locked corners. The common-mode loops keep 50 degrees of phase margin at slow_low_passives_cold, where the deeper sense raises their crossover most.

### Transconductor (gm_cell)

The bench holds bias_gen and tune_gen as well as one cell.

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| gm at code 0 (uS) |  | 76.50 | 90.96 | 84.74 | 60.45 |
| gm at code 63 (uS) |  | 183.6 | 260.7 | 207.6 | 218.0 |
| Worst code step (%) |  | 2.04 | 2.25 | 2.12 | 2.47 |
| Delay at 4 MHz, worst code (ns) |  | 0.913 | 0.760 | 0.890 | 0.753 |
| Sense drop (mV) |  | 183 | 94 | 153 | 230 |
| Common-mode shift for 1 uA into each output (mV) |  | 4.14 | 2.59 | 4.08 | 4.07 |
| Output resistance a side (MOhm) | at least 4 (output_resistance) | 0.925 (miss) | 1.494 (miss) | 1.243 (miss) | 1.168 (miss) |

The circuit of ae0ba71 gave 6.4 to 8.9 mV of common-mode shift per uA.

### Tune DAC (tune_dac)

No row is held on this bench. The figures are printed for comparison with the locked corners.

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| Current at code 0 (uA) | 4.025 | 4.015 | 4.02 | 4.026 |
| Current at code 32 (uA) | 12.07 | 12.04 | 12.06 | 12.08 |
| Current at code 63 (uA) | 19.86 | 19.81 | 19.84 | 19.88 |
| Worst DNL (LSB) | 0.01076 | 0.04988 | 0.06308 | 0.007847 |
| Gain error (%) | 0.07527 | -0.147 | -0.05775 | 0.03487 |
| Offset error (%) | 0.1334 | -0.05978 | 0.04455 | 0.04977 |
| Compliance error, 0.3 V to vdd - 0.5 V (%) | 0.3701 | 0.1933 | 0.356 | 0.1409 |
| Settling of a code step to 0.2% (ns) | 10.19 | 9.857 | 9.512 | 8.624 |

### Ladder (cal_ladder)

No row is held on this bench.

| Figure | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|
| vrp (V) | 0.5226 | 0.5225 | 0.5226 | 0.5231 |
| vcm (V) | 0.448 | 0.4478 | 0.4480 | 0.4484 |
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
| Parasitic P a side (fF) | 206.5 | 206.3 | 206.3 | 207.1 |

### Common-mode loops (cmfb)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Phase margin, worst loop (deg) | at least 45 (cmfb_stability) | 56.24 | 50.05 | 55.80 | 60.12 |
| Crossover of that loop (MHz) | | 9.20 | 15.28 | 9.13 | 8.46 |
| Loop gain at 10 kHz, worst loop (dB) | at least 20 (cmfb_loop_gain) | 47.87 | 51.15 | 45.62 | 49.64 |

The worst loop is N2 at slow_low_passives_cold and the replica in hold at the other three. The circuit of ae0ba71 gave 58.9 degrees at slow_low_passives_cold; the first cut gave 36.1 degrees on N2 there, with its crossover at 12.9 MHz, because its loop gain was set by a fixed mirror.

### Whole IP (calibrate)

| Figure | Limit (row) | fast_low_supply | slow_low_passives_cold | slow_low_passives_hot | fast_high_passives_cold |
|---|---|---|---|---|---|
| Code |  | 25 | 14 | 19 | 39 |
| Cutoff (MHz) | 3.8 to 4.2 (cutoff) | 3.972 | 3.897 | 4.003 | 3.932 |
| Cutoff at the reset code (MHz) | reported | 4.441 | 5.725 | 5.020 | 3.339 |
| THD (dB) | at most -40 (thd), -48 stretch | -45.94 (stretch miss) | -56.90 | -46.43 (stretch miss) | -46.91 (stretch miss) |
| Noise (uVrms) | at most 300 (noise) | 272.8 | 263.6 | 276.2 | 212.7 |
| Worst node common mode (mV) | within 25 (node_cm), within 6 (cm_systematic) | 2.15 | -0.06 | -0.44 | 2.48 |
| Replica common mode (mV) | within 25 (replica_cm) | 3.35 | 2.99 | 0.60 | 4.55 |
| Bias settling error (mV) | within 5 (bias_settle) | 0.013 | -0.036 | 0.013 | 0.086 |
| Calibration (cycles) | at most 120 (cal_cycles) | 39.5 | 39.5 | 39.5 | 39.5 |
| Group-delay variation to 3 MHz (ns) | reported | 0.72 | 1.05 | 0.57 | 0.99 |
| Power (mW) | at most 4 at typical alone (power) | 3.527 | 3.204 | 3.474 | 4.547 |

The code spans 14 to 39 over the crossings, and slow_low_passives_cold calibrates to the lowest code. The power row binds at typical alone, so 4.55 mW at fast_high_passives_cold is not a miss of it.

### Clock duty at slow with mismatch

Each duty ran calibrate at slow with the 20 fixed-seed mismatch samples in the set above. The 50% column is `signoff sim signoff/powtune.toml calibrate --corner slow --samples 20 -j 6`, run on a tree with the same netlists. All 60 runs gave figures.

| Figure | Limit (row) | 45% | 50% | 55% |
|---|---|---|---|---|
| Codes | | 33 to 35 | 32 to 35 | 32 to 35 |
| Lowest cutoff (MHz) | at least 3.72 (cutoff_mismatch) | 3.729 (sample 13) | 3.729 (sample 13) | 3.729 (sample 13) |
| Highest cutoff (MHz) | at most 4.28 (cutoff_mismatch) | 4.235 | 4.235 | 4.235 |
| Samples outside 3.72 to 4.28 MHz | | 0 | 0 | 0 |
| Worst THD (dB) | at most -40 (thd_mismatch) | -22.38 (miss) | -22.38 (miss) | -22.38 (miss) |
| Samples above -40 dB | | 5 | 5 | 5 |
| Worst node common mode (mV) | within 25 (out_cm_mismatch) | -41.0 (miss) | -41.0 (miss) | -41.0 (miss) |
| Samples outside 25 mV | | 2 | 2 | 2 |
| Replica's common mode at the end of a window (mV) | | -44.4 to 24.9 | -44.4 to 25.0 | -44.4 to 25.1 |
| Highest noise (uVrms) | at most 300 (noise) | 224.1 | 219.6 | 219.6 |
| Largest vtune disagreement of the two decks (LSB) | at most 0.25 (the bench's own check) | 0.015 | 0.015 | 0.015 |

Without mismatch both duties give code 34 and 3.990 MHz, as at 50%. Under mismatch the duty moves the code by one LSB in seven samples (3, 4, 7, 10, 12, 15 and 20) and by no more, and every sample stays inside the cutoff window. On the circuit of ae0ba71 the same runs put three samples outside the window at 45% and two at 55%, and sample 18, whose nodes sat 120 mV below vcm, moved three codes. The replica's offset cancels between the two halves of the window only as far as the halves are equal, so the smaller common-mode error of the deeper sense leaves the duty less to act on. On the first cut (commit 984e885) five samples were outside the window at both duties, with nodes up to 278 mV from vcm.
