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

Figures from the first cut, on the schematic (no block is drawn yet), as printed by `signoff run signoff/powtune.toml` in CI (benches calibrate and cmfb). The slow corner is ss, 1.62 V, -20 C with high passives, the fast corner ff, 1.98 V, 85 C with low passives.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 3.8 to 4.2 | 3.992 | 4.055 | 4.102 | schematic, calibrate |
| Cutoff in 20 mismatch samples at slow (MHz) | 3.72 to 4.28 | | 3.779 to 4.209 | | schematic, calibrate |
| Calibrated code | | 30 | 35 | 26 | schematic, calibrate |
| Calibration time (cycles after reset release) | at most 120 | 39.5 | 39.5 | 39.5 | schematic, calibrate |
| THD, 0.6 Vpp differential at 200 kHz (dB) | at most -40 (stretch -48) | -49.0 | -45.5 | -45.9 | schematic, calibrate |
| Output noise, 1 kHz to 4 MHz (uVrms) | at most 300 | 256 | 214 | 295 | schematic, calibrate (.noise estimate) |
| Supply power while filtering (mW) | at most 4 at tt | 2.68 | | | schematic, calibrate |
| CMFB phase margin, worst loop (deg) | at least 45 | 92.1 | 81.4 | 93.3 | schematic, cmfb |
| Bias error at the first window, own row bias_settle (mV) | -5 to 5 | -0.04 | -0.44 | -0.03 | schematic, calibrate |
| Cutoff at the reset code 32, before calibration (MHz) | reported | 4.170 | 3.759 | 4.560 | schematic, calibrate |
| Model against transistors, group delay, area | | | | | not built yet (signoff/pending) |

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their reasons. Of the two planted faults, top_source_length is caught by row cmfb_stability. The other, replica_sense_swap, makes the cmfb run fail with no figure, which the sign-off does not count as a catch, so it stands in the pending list as a listed miss. THD and noise are taken at the calibrated code. The noise is an estimate from .noise with the search's phases held in their safe state, since ngspice has no periodic noise analysis.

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

vdd, vref and ibias must be valid before rst_n is released. The search then waits 13 clock cycles for the bias lines to settle before it decides the first bit, and ends about 40 cycles after the release.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, drawn by topology. Each schematic is its own source and carries the reasons for its sizes as group texts; gm_cell, bias_gen and tune_gen are drawn, the other four are still device grids |
| spice/ | Hand-written levels: filter, calibration core, logic buffers and the whole IP |
| rtl/ | The search (sar_cal.sv) and its single-vector wrapper for d_cosim |
| benches/ | ngspice decks of the blocks |
| python/powtune/ | The calibrate bench and the measurement module (cutoff, THD, integrated noise) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Cell ports, design review, design failures |
| tests/ | pytest tests of the measurement module, and the planted faults |
