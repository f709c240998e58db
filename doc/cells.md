# Cells and their ports

Powtune is built from seven leaf cells drawn in xschem (xschem/CELL.sch, netlisted to build/CELL.spice by `make netlists`) and three hand-written levels in spice/. This page fixes the ports, polarities and currents that the cells agree on. Each cell's own sizes and their reasons are in its schematic.

## Conventions

- Supplies are `vdd` and `vss` on every cell that uses them. vdd is 1.62 to 1.98 V.
- Port order is the order in the tables below, and xschem keeps it by the order of the pin symbols.
- Every transistor has ad, as, pd and ps (the kit symbols' defaults do this).
- Every internal net of a leaf cell carries an estimated wire load, a capacitor to vss named `CW<n>`, sized from the routing length we expect (about 0.1 fF/um, 1 fF minimum). The nets between cells get theirs in the hand-written levels.
- No `m=` on a subcircuit of our own, and none on devices whose mismatch matters: repeat the instance.
- Control lines from the search logic are full-swing sky130_fd_sc_hd levels and arrive in both polarities where a cell needs them (`name` and `name_b`).

## gm_cell

Positive transconductance: with inp above inn, differential current flows out of outp and into outn, and i(outp) = gm·(v(inp) − v(inn)). gm_nom is 100 uS.

| Port | Function |
|---|---|
| inp, inn | Signal input, common mode 0.45 V |
| outp, outn | Signal output, common mode vcm |
| cmp, cmn | CMFB triode gates, tied to outp and outn at the level above |
| vbp | Gate of the tail and injection sources (PMOS, source at vdd) |
| vbpt | Gate of the two top sources, whose sources sit on the CMFB node below vdd |
| vbpc | PMOS cascode gate |
| vbn | NMOS sink gate |
| vbnc | NMOS cascode gate |
| vtn | Gate of the local R8 sink (NMOS unit, carries I_tune) |
| vtp | Gate of the injection copies of the tune current (PMOS unit, carries I_tune/2 at each pair source) |
| vdd, vss | Supply |

## bias_gen

The top sources of a gm_cell hang from the CMFB triode pair, so they see less gate drive than a source at vdd. bias_gen therefore gives them their own gate, vbpt, from a replica of the triode (gate at vcm) and a top source. A second replica adds a top source and the pair current of one cell side at half scale and makes vbn from their sum, so the sinks carry exactly what the cell needs for its outputs to sit at vcm.

| Port | Function |
|---|---|
| ibias | 10 uA flowing into the pin from the chip's reference |
| vcm | Common-mode reference from cal_ladder (gate load only) |
| ibdac | 10 uA sourced out of the pin into tune_dac's reference |
| vbp, vbpt, vbpc, vbn, vbnc | Bias lines of the seven gm_cells |
| vdd, vss | Supply |

## tune_dac

I_tune = I_off + code·I_lsb, with I_off = 16 units and I_lsb = 1 unit of ibref/40 (4 uA + code·0.25 uA for a 10 uA reference).

| Port | Function |
|---|---|
| ibref | Reference current flowing into the pin (10 uA) |
| d0 ... d5 | Code bits, d5 the MSB |
| d0_b ... d5_b | Their complements |
| iout | Sinks I_tune from tune_gen; works from 0.5 V to vdd − 0.5 V |
| vdd, vss | Supply |

## tune_gen

| Port | Function |
|---|---|
| itune | Takes the DAC current |
| vtn, vtp | Tune lines of the seven gm_cells |
| vtune | Monitor: the V_GB of a full replica of R8 and the tune diode |
| vdd, vss | Supply |

## cal_ladder

res_high_po ladder from vref to vss. With vref = 0.9 V the taps are at 0.30, 0.375, 0.45, 0.525 and 0.60 V.

| Port | Function |
|---|---|
| vref | 0.9 V reference |
| vcm | vref/2 |
| vrp, vrn | vcm ± V_r/2 (V_r = 150 mV differential) |
| vthp, vthn | vcm ± V_th/2 (V_th = 300 mV differential) |
| vss | Ground |

## integrator

C_int, its preload, flip, hold and input-swap switches. The replica gm_cell sits between gin and go.

| Port | Function |
|---|---|
| vcm, vrp, vrn, vthp, vthn | Ladder taps |
| ginp, ginn | Drive the replica's inputs |
| gop, gon | The replica's outputs |
| cp, cn | Comparator inputs |
| run, run_b | Low: C_int plates tied to the preload taps (−V_th as seen from gop/gon) |
| drive, drive_b | High: replica inputs at ±V_r/2; low: both at vcm |
| flip, flip_b | High: C_int reversed and the replica input reversed |
| hold, hold_b | High: C_int off the replica and onto cp/cn |
| vdd, vss | Supply |

## comparator

| Port | Function |
|---|---|
| inp, inn | Inputs near vcm |
| latch, latch_b | High: decide; low: reset the StrongARM (the SR latch keeps the last decision) |
| q | High when inp was above inn at the last decision |
| vdd, vss | Supply |

## sar_cal

| Port | Direction | Function |
|---|---|---|
| clk | in | 4 MHz bench clock |
| rst_n | in | Asynchronous reset, synchronised inside |
| ovr_en, ovr_code[5:0] | in | Static code override |
| cmp | in | Comparator decision |
| code[5:0] | out | Tune code |
| done | out | Calibration finished |
| run, drive, flip, hold, latch | out | Integrator and comparator phases; all low is the safe state |
