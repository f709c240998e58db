# Powtune

Powtune is a third-order Bessel gm-C low-pass filter on SKY130 that tunes its own cutoff to 4 MHz at start-up. It is the anti-aliasing stage between a sensor front end and a 16 MS/s ADC, and runs from 1.62 to 1.98 V over -20 to 85 C. Six identical soft-switched PMOS transconductors and three floating MIM capacitors form a singly terminated ladder. A seventh, replica transconductor integrates a reference onto a MIM capacitor for one period of the 4 MHz clock, a StrongARM comparator judges the result, and a successive-approximation search in SystemVerilog sets the 6-bit tune code that all seven cells share.

```
            G_in          G_21           G_32
  inp/inn ──[gm]──► N1 ──[gm]──► N2 ───[gm]──► N3 ──► outp/outn (ADC, 0.5 pF a side)
                    ▲ │          ▲ │            │
        G_rs (N1→N1)┘ └─◄ G_12 ──┘ └──◄ G_23 ───┘
                   C1           C2             C3

  code[5:0] ──► tune_dac ──► tune_gen ──► vtn, vtp ──► all seven gm_cells
  ibias ──► bias_gen ──► vbp, vbpt, vbpc, vbn, vbnc, vbt, vbs, cmr     vref ──► cal_ladder ──► vcm, ±V_r/2, ±V_th/2
  ±V_r/2 ──► integrator ──► replica gm_cell ──► C_int ──► comparator ──► sar_cal ──► code, phases, done
```

## Results

All figures are from the schematic (no block is drawn yet), as printed by single-bench runs `signoff sim signoff/powtune.toml BENCH --corner C` (with `--samples 20` for the mismatch columns). calibrate at the four corners and with 20 samples at slow and at fast, and cmfb at the four corners, are runs of the circuit of commit 73785af, in which the replica is parked after done. The gm_cell rows (output resistance, cell delay) and replica_mismatch with 20 samples at slow are runs of the circuit of commit 07f8716, whose cells those benches share with it. `.ci/run` last ran from a clean clone of commit 0b46201, before the replica was parked, and has not been repeated since. The slow corner is ss, 1.62 V, -20 C with high passives, fast is ff, 1.98 V, 85 C with low passives, and fast_high_passives is ff, 1.98 V, 85 C with high passives. Mismatch columns give the range over the 20 fixed-seed samples, with the worst sample named.

| Figure | Limit | tt | slow | fast | fast_high_passives | 20 samples at slow | 20 samples at fast |
|---|---|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 3.8 to 4.2 (samples at slow 3.72 to 4.28) | 3.940 | 3.986 | 3.947 | 4.060 | 3.733 (sample 13) to 4.232; sigma 3.2% | 3.869 (sample 13) to 4.085; sigma 1.6% |
| Calibrated code | | 29 | 34 | 24 | 49 | 32 to 35 | 24 to 25 |
| Calibration time (cycles after reset release) | at most 120 | 39.5 | 39.5 | 39.5 | 39.5 | | |
| THD, 0.6 Vpp differential at 200 kHz (dB) | at most -40 (stretch -48); own row -40 in samples | -50.0 | -46.8 | -44.5 | -40.9 | -47.8 to -22.7 (sample 17) | -49.0 to -35.6 (sample 18) |
| Output noise, 1 kHz to 4 MHz (uVrms, .noise estimate) | at most 300; own row 300 in samples at fast | 244 | 209 | 280 | 218 | 197 to 219 | 269 to 288 (sample 15) |
| Supply power while filtering (mW) | at most 4 at tt | 3.46 | 2.87 | 4.15 | 4.27 | | |
| CMFB phase margin, worst loop (deg) | at least 45 | 56.8 | 57.6 | 58.4 | 62.0 | | |
| CMFB loop gain at 10 kHz, worst loop (dB), own row | at least 20 | 49.6 | 50.5 | 44.9 | 46.9 | | |
| Worst node common mode against vcm (mV), own rows | within 25 | 0.1 | -2.6 | 2.8 | 3.6 | -45 (sample 10) to 24 | -49 (sample 18) to 45 |
| Output common mode against 0.45 V (mV), own rows | within 25 | -3.5 | -5.8 | -1.3 | 0.5 | -48 (sample 10) to 20 | -50 (sample 10) to 41 |
| Worst node against the replica's input common mode in the windows (mV), own row | within 6 | -3.7 | 1.8 | 2.6 | 3.4 | -42 (sample 10) to 32 | -53 (sample 18) to 40 |
| Replica output common mode in the windows (mV), own row | within 25 | 1.2 | 3.0 | 3.5 | 5.9 | -43 (sample 10) to 25 | -47 (sample 18) to 34 |
| Top current left above the signal current, starved side (uA), own rows | at least 15 (5 in samples at slow and fast_high_passives) | 13.3 | 5.3 | 20.1 | 12.5 | 0.0 (sample 17) to 10.7 | 12.2 (sample 17) to 26.4 |
| In-place gm of a filter cell against the mean of the six (%) | reported | within 0.03 | within 0.07 | within 0.01 | within 0.01 | -2.0 to 1.7; sigma 0.71 | -1.1 to 1.0; sigma 0.38 |
| Bias error at the first window (mV), own row | within 5 | 0.13 | -0.41 | -0.16 | -0.15 | -1.19 (sample 14) to 0.40 | -0.57 to 0.69 |
| vcm of the small-signal deck against the transient (mV) | within 0.5 (the bench's own check) | 0.001 | 0.002 | 0.004 | 0.005 | at most 0.003 | at most 0.004 |
| Group-delay variation, DC to 3 MHz (ns) | reported (ideal response 1.1) | 0.69 | 0.70 | 0.73 | 1.17 | 0.63 to 4.36 | 0.49 to 2.10 |
| Output resistance a side (MOhm), own row | at least 4 | 1.27 | 1.58 | 0.91 | 0.98 | | |
| Cell delay at 4 MHz, worst code (ns) | budget 0.7 | 0.81 | 0.76 | 0.88 | 0.89 | | |
| Cutoff at the reset code 32, before calibration (MHz) | reported | 4.187 | 3.800 | 4.503 | 3.048 | | |
| Replica against filter gm, sigma at code 32 (%) | reported, at most 1.5 | | | | | 0.75 (switch stacks 0.52, injection 0.40, tune copies 0.34) | |
| Model against transistors, group delay on the model, area | | | | | | | not built yet (signoff/pending) |

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their reasons. Parking the replica took 0.51 mW off the power at tt (3.97 mW before) and keeps vcm within 0.4462 to 0.4471 V over the 20 samples at slow, where it ranged 0.423 to 0.473 V while the replica's offset current flowed into the ladder. The output common mode into the ADC now follows the filter cells' own offsets, which still put the filter nodes 45 mV (slow, sample 10) and 49 mV (fast, sample 18) from vcm, against the own row's 25 mV (Design failures, node common mode under mismatch). In sample 17 at slow THD is -22.7 dB because one cascode each of G_rs, G_21 and G_23 runs out of current at the signal peaks, as the top-current figure shows (0.0 uA). The top current is 52.7 uA a side at tt and 49.2 uA at slow, so the top-current rows miss at tt, slow and fast_high_passives. The in-place gm of each cell is solved from two .ac runs at 10 kHz, one driven from the input and one from a current into N3, and its sigma over the six cells and 20 samples at slow (0.71%) is the spread that turns into cutoff error in the ladder. The locked row cutoff_mismatch is met with 0.3% to spare in sample 13 at slow. THD and noise are taken at the calibrated code. The noise is an estimate from .noise with the search's phases held at their levels after done, the replica parked, since ngspice has no periodic noise analysis. Both planted faults were caught in the CI run of commit 0b46201: top_source_length as a miss of cmfb_stability, replica_sense_swap as a miss of the own row cmfb_loop_gain. replica_sense_swap was run again at tt on this circuit (the cmfb bench on a patched copy) and still reads -200 dB. The crossing corners that the locked corners leave out are recorded in Crossing runs, under doc/.

## Using it

Two commands do all the set-up (Python packages, the xschem netlists and the Verilator library of the search) and then run:

```
make calibrate    # the whole IP calibrating itself at typical, with its figures
make test         # pytest, then the whole sign-off of every configuration in signoff/
```

They need the tools of this machine on the path: xschem, ngspice 45 with d_cosim, Verilator and the SKY130 kit under $PDK_ROOT. `.ci/run` installs the Debian packages that the Makefile uses (make, g++, patch) and then calls `make test`.

The project needs `signoff`, the sign-off command that judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the drawn transconductor, the model and the logic flow exist, the verdict is SIGNOFF OPEN.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | Supply | 1.62 to 1.98 V |
| inp, inn | Input | Signal, common mode 0.45 V, up to 0.6 Vpp differential |
| outp, outn | Output | Filtered signal, common mode 0.45 V, into the ADC |
| vref | Input | 0.9 V from the bandgap, drawn into the calibration ladder (about 70 uA) |
| ibias | Input | 10 uA into the pin |
| clk | Input | 4 MHz, 45 to 55% duty, sky130_fd_sc_hd levels |
| rst_n | Input | Low holds the search in reset, release starts the calibration |
| ovr_en, ovr_code[5:0] | Input | Static code override |
| code[5:0], done | Output | Calibrated code and end of the calibration |
| vtune | Output | Monitor of the tune voltage, for test only |

vdd, vref and ibias must be valid before rst_n is released. The search then waits 13 clock cycles for the bias lines to settle before it decides the first bit, and ends about 40 cycles after the release. Once done, the replica transconductor is powered down and parked off the ladder (its bias gates at their off rails, its outputs joined), and it stays parked under ovr_en. Another reset powers it up again, and the same 13 cycles cover its settling.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, drawn by topology. Each schematic is its own source and carries the reasons for its sizes as group texts; gm_cell, bias_gen, tune_gen and replica_park are drawn, the other four are still device grids |
| spice/ | Hand-written levels: filter, calibration core, logic buffers and the whole IP |
| rtl/ | The search (sar_cal.sv) and its single-vector wrapper for d_cosim |
| benches/ | ngspice decks of the blocks |
| python/powtune/ | The calibrate bench and the measurement module (cutoff, THD, integrated noise) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Cell ports, design review, design failures |
| tests/ | pytest tests of the measurement module, and the planted faults |
