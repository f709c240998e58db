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

All figures are from the schematic (no block is drawn yet). They come from the sign-off run of `.ci/run` on a clean clone of commit bd457b8 (`signoff run signoff/powtune.toml`, whose table and values it writes under build/signoff/powtune/spec), unless a figure names another run. The slow corner is ss, 1.62 V, -20 C with high passives, fast is ff, 1.98 V, 85 C with low passives, and fast_high_passives is ff, 1.98 V, 85 C with high passives. Mismatch columns give the range over the 20 fixed-seed samples, with the worst sample named.

| Figure | Limit | tt | slow | fast | fast_high_passives | 20 samples at slow | 20 samples at fast | 20 samples at fast_high_passives |
|---|---|---|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 3.8 to 4.2 (samples at slow 3.72 to 4.28) | 3.927 | 3.990 | 3.967 | 4.094 | 3.871 (sample 10) to 4.174 (sample 15) | 3.796 (sample 10) to 4.107 | 3.935 to 4.259 (sample 9) |
| Sigma of the calibrated cutoff over its mean (%) | own row at most 1.5 at slow | | | | | 1.77 | 1.75 | 2.09 |
| Calibrated code | | 30 | 36 | 25 | 52 | 34 to 38 | 23 to 28 | 49 to 57 |
| Calibration time (cycles after reset release) | at most 120 | 61.25 | 61.25 | 61.25 | 61.25 | 61.25 | 61.25 | 61.25 |
| First window after the start-up has settled, rst_n released as the supplies arrive (us), own rows | at least 2 | 5.02 | 4.56 | 5.45 | 4.79 | 4.36 (sample 10) to 4.75 | 5.35 to 5.54 | 4.69 to 4.87 |
| The same with a 20 ns supply ramp (us), and the cutoff then (MHz), own rows | at least 2; 3.8 to 4.2 | 4.52; 3.927 | 4.04; 3.990 | 4.97; 3.967 | 4.29; 4.094 | | | |
| THD, 0.6 Vpp differential at 200 kHz (dB) | at most -40 (stretch -48); own rows -42 at the corners, -40 in the samples | -52.2 | -49.4 | -48.2 | -43.3 | -50.5 to -42.1 (sample 2) | -51.2 to -41.5 (sample 11) | -44.7 to -39.5 (sample 11) |
| Output noise, 1 kHz to 4 MHz (uVrms, .noise estimate) | at most 300; own row 300 in samples at fast | 248 | 213 | 281 | 219 | 200 to 220 | 263 to 290 (sample 10) | 204 to 228 |
| Supply power while filtering, replica parked (mW) | at most 4 at tt; own row 3.9 | 3.861 | 3.254 | 4.578 | 4.720 | 3.14 to 3.46 | 4.46 to 4.79 | 4.60 to 4.93 |
| Top current left above the signal current, starved side (uA), own rows | at least 15 (5 in samples at slow and fast_high_passives) | 25.8 | 18.5 | 32.3 | 24.3 | 10.8 (sample 17) to 21.6 | 26.0 to 35.0 | 18.5 (sample 17) to 27.3 |
| Top current a side, gm_cell bench (uA) | at least 62 | 65.2 | 63.0 | 67.2 | 67.2 | | | |
| CMFB phase margin, worst loop (deg) | at least 45 | 54.6 | 57.9 | 57.6 | 60.9 | | | |
| CMFB loop gain at 10 kHz, worst loop (dB), own row | at least 20 | 49.0 | 49.4 | 44.9 | 46.3 | | | |
| Worst node common mode against vcm (mV), own rows | within 25 | -1.7 | -3.7 | 2.2 | 2.8 | -46.7 (sample 18) to 17.0 | -45.3 (sample 18) to 30.0 (sample 5) | -50.1 to 34.0 |
| Output common mode against 0.45 V (mV), own rows | within 25 | -5.3 | -6.9 | -1.9 | -0.3 | -39.2 (sample 20) to 13.7 | -37.6 (sample 20) to 24.3 | -43.2 to 30.0 |
| Worst node against the replica's input common mode in the windows (mV), own row | within 6 | -4.1 | -1.6 | -2.9 | 3.1 | -43.4 to 23.2 | -45.2 to 29.8 | -50.0 to 33.4 |
| Replica output common mode in the windows (mV), own row | within 25 | -1.2 | 3.1 | 4.3 | 7.6 | -57.0 to 28.3 | -78.3 to 38.5 | -127.5 to 50.2 |
| Bias error at the first window (mV), own row | within 5 | -0.12 | -0.68 | -0.22 | -0.21 | -0.98 to -0.37 | -0.51 to -0.20 | -0.62 to -0.19 |
| Tune lines within SETTLE cycles after a step (% of gm), own row | within 0.2 | 0.08 | 0.05 | 0.12 | 0.14 | | | |
| Preload residue (% of V_th) | budget 0.1 | 0.05 | -0.07 | 0.04 | 0.04 | -0.58 to 0.31; sigma 0.23 | -0.03 to 0.12 | -0.04 to 0.12 |
| vcm of the small-signal deck against the transient (mV) | within 0.5 (the bench's own check) | 0.002 | 0.005 | 0.004 | 0.005 | at most 0.008 | at most 0.004 | at most 0.005 |
| Group-delay variation, DC to 3 MHz (ns) | reported (ideal response 1.1) | 0.66 | 0.68 | 0.77 | 1.25 | 0.54 to 2.48 | 0.44 to 2.25 | 0.53 to 2.89 |
| Cutoff at the reset code 32, before calibration (MHz) | reported | 4.084 | 3.644 | 4.445 | 2.941 | | | |
| In-place gm of one filter cell against the six cells' mean, sigma at code 32 (%) | own row at most 0.35 (mean of 20 samples at slow) | | | | | 0.496 (switch stacks 0.31, tune copies 0.26, injection and tail 0.25, strings 0.16) | | |
| Replica against filter gm, sigma at code 32 (%) | own row at most 0.5 | | | | | 0.453 (injection and tail 0.33, tune copies 0.32, switch stacks 0.26, strings 0.16) | | |
| Saturation margin, worst device of cell, CMFB and bias replicas (mV), own row | at least 100 | 82.9 (M9A) | 101.3 (M10A) | 62.8 (M10A) | 62.8 (M10A) | | | |
| Output resistance a side (MOhm), own row | at least 4 | 1.24 | 1.65 | 0.85 | 0.91 | | | |
| Cell delay at 4 MHz, worst code (ns) | budget 0.7 | 0.85 | -0.77 (code 0, a lead) | 1.01 | 1.02 | | | |
| Filter cutoff at code 32 against gm/C (%), own row | -7.66 to -3.46 | -5.56 | -6.49 | -4.22 | -5.28 | | | |
| Tune DAC, worst step against one LSB (LSB), own rows | at most 0.5 | 0.009 | 0.012 | 0.008 | 0.007 | 0.06 to 0.38 (sample 9) | | |
| Ladder, V_th/V_r against 2 (%), own rows | within 0.25; sigma at most 0.25 | 0.000 | 0.000 | 0.000 | 0.000 | -0.34 to 0.16; sigma 0.13 | | |
| Comparator offset (mV) and decision time for 0.1 mV (ns), own rows | sigma at most 0.75; at most 100 ns | 29 ns | 64 ns | 17 ns | 17 ns | -0.98 to 1.17 mV; sigma 0.56 | | |
| Integrator C_eff above the MIM of C_int (%), own row | within 0.5 | 0.12 | 0.30 | 0.13 | -0.26 | | | |
| Model against transistors, group delay on the model, area | | | | | | | | not built yet (signoff/pending) |

### Margins of the locked rows

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| cutoff_tt | 3.8 to 4.2 MHz | 3.927 MHz | tt | 0.127 MHz (3.2% of 4 MHz) to the low end |
| cutoff | 3.8 to 4.2 MHz | 4.094 MHz | fast_high_passives | 0.106 MHz (2.7%) to the high end |
| cutoff_mismatch | 3.72 to 4.28 MHz | 4.174 MHz (+4.35%) and 3.871 MHz (-3.2%) | slow, samples 15 and 10 | 0.106 MHz (2.65%) to the high end |
| cal_cycles | at most 120 | 61.25 | every corner and sample | 58.75 cycles |
| thd | at most -40 dB | -43.3 dB | fast_high_passives | 3.3 dB |
| noise | at most 300 uVrms | 281.3 uVrms | fast | 18.7 uVrms (6.2%) |
| power | at most 4 mW at tt | 3.861 mW | tt | 0.139 mW (3.5%) |
| cmfb_stability | at least 45 deg | 54.6 deg | tt | 9.6 deg |
| model_cutoff, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route | | | | not built yet (signoff/pending) |

The calibrated cutoff's sigma is 1.77% at slow and 1.75% at fast (2.09% at fast_high_passives), against the own row's 1.5% at slow, so the locked row cutoff_mismatch holds with the worst sample at +4.35%, just inside the plan's ±4.5%, and not with the margin that 1.5% would give. Samples next to a code boundary end one code apart between runs whose release or largest time step differ, which has moved the sigma at slow between 1.77% and 2.04% (1.84% in the CI run of commit 911bb50, whose bench released rst_n 1.125 us after the supplies arrived). Of the 1.84% of that run, the cells' gm spread in the ladder gives about 1.33% and the replica-side rest 1.10%, of which quantisation is 0.67% (Design failures, replica-side residue). THD meets -40 dB in every sample at slow and fast, but misses it in three samples at fast_high_passives (-39.5 dB at worst), where the highest codes carry the largest signal currents. The node common mode still spreads ±50 mV under mismatch from the cells' own common-mode offsets, so the output common mode into the ADC misses 25 mV in samples at slow and fast. The saturation margin of the folding sinks is 101 mV at slow, as the plan's budget asks, but 63 mV at 85 C, against the own row's 100 mV at every corner. The cell delay (1.02 ns at fast_high_passives) and the output resistance (0.85 MOhm at fast) stay over their budgets. Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their reasons and attempts, and the attempts are in doc/failures.md. The noise is an estimate from .noise with the search's phases held at their levels after done and the replica parked, since ngspice has no periodic noise analysis. Both planted faults were caught in the same CI run: top_source_length as a miss of cmfb_stability, replica_sense_swap as a miss of the own row cmfb_loop_gain. The crossing corners that the locked corners leave out are recorded in Crossing runs, under doc/ (run of commit ec28221): every block works there, and besides the misses above the integrator's C_eff lies 0.66 and 0.73% above the MIM of C_int at the two slow crossings with low passives, over the own row integrator_ceff's 0.5%.

`.ci/run` took 4406 s (73 minutes, 4213 s of them in the specification's rows and 171 s in the planted faults), over the plan's 30 minutes (Design failures, run time) on this machine's 8 cores, from a clean clone of commit bd457b8 with an empty HOME. One calibrate run (the whole IP, transient and small-signal deck) took 252 s on one thread at tt, alone on the machine (`signoff sim signoff/powtune.toml calibrate --corner tt --samples 0 -j 1`): 173 s in the transient, now 24.5 us long, and 78 s in the small-signal deck, which is unchanged and took 38 s at tt when it was last timed (Design failures, sign-off over its 30 minutes), so the machine ran slower on this run.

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

rst_n may be released as soon as vdd, vref and ibias are valid. The search then holds code 32 for 35 clock cycles while the bias lines and the common-mode loops come up, decides the first bit in a window that opens 9.8 us after the release, and ends 61.25 cycles after it. At slow the bias lines, vcm and the replica's common mode come within 5 mV of their settled levels at most 5.8 us after the supplies arrive, so the first window opens at least 4 us after they have settled, at the four corners with a supply ramp of 20 ns or 1 us and over the 20 samples at slow, fast and fast_high_passives with the 1 us ramp (calibrate bench in the CI run of bd457b8; the own rows startup_margin ask for 2 us at the corners and over the samples at slow). Once done, the replica transconductor is powered down and parked off the ladder (its bias gates at their off rails, its outputs joined), and it stays parked under ovr_en. The code then holds until the next reset, so the cutoff is within 5% of 4 MHz at the temperature and supply of the calibration. After either changes, a new reset calibrates again: it powers the replica up, and the same wait covers its settling.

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
