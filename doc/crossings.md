# Crossing runs

The four locked corners tie process, supply, temperature and passives together in fixed ways: slow is ss at 1.62 V and -20 C with high passives, fast is ff at 1.98 V and 85 C with low passives, and fast_high_passives is fast against high passives when hot. The specification's ranges allow other combinations, and a block can stop working at one of them while it passes all four corners. Before the corners count as closed, each block's shortest bench is run once at the crossings below, outside CI. Where a block stops working or misses a row there, it is mended and the case is kept as a row, or it is listed.

## Corners

| Crossing | Process | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| fast_low_supply | ff | 1.62 V | 85 C | low | Fast and hot at the low supply |
| slow_low_passives_cold | ss | 1.62 V | -20 C | low | Slow and cold against low passives, which is the low end of the tune range |
| slow_low_passives_hot | ss | 1.62 V | 85 C | low | Slow transistors hot at the low supply against low passives |
| fast_high_passives_cold | ff | 1.98 V | -20 C | high | Fast transistors against high passives when cold |

Low passives and a cold res_high_po both ask for less gm, so slow_low_passives_cold calibrates to the lowest code of all the corners. The high end of the tune range (high passives when hot) is held by the locked corner fast_high_passives.

The clock's duty cycle is also crossed. The replica integrates for one clock period with its input reversed and C_int flipped at the falling edge, so its offset cancels only to the extent that both halves are equal. The clock may have 45 to 55% duty, so the calibrate bench is run at both ends with the 20 mismatch samples of slow, where the offsets come from.

## Running them

`make crossings` runs

```
PYTHONPATH=python python3 -m powtune.crossings -j 8
```

The script writes a configuration that includes signoff/powtune.toml and adds the four crossings as corners. It then runs one `signoff sim` for each bench at all four crossings without mismatch, and one for the duty runs (calibrate at slow with 20 samples and `--at duty=0.45,0.55`), with up to 8 ngspice runs at once. Records and logs go to build/crossings, or to the folder given by `--out`. `--bench`, `--corner` and `--no-duty` narrow the set, and `--dry-run` prints the configuration and the commands. The whole set takes about 25 minutes on 8 free cores, most of it in the 42 calibrate runs of the duty set.

The script exits non-zero when a run gives no value, and also when a netlist, deck or configuration of the tree changes during a run. The decks read the upper levels (spice/*.spice) from the tree while they run, so an edit during the runs would mix two designs in one record. Keep the tree still until the runs are done.

Note that `signoff sim` judges every row at the corners it is given, including rows that the configuration holds at fewer corners. The power row binds at typical alone, so its printed miss at a crossing is not a miss of the row.

## Results

RESULTS
