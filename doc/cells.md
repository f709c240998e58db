# Cells and their ports

Powtune is built from eight leaf cells drawn in xschem (xschem/CELL.sch, netlisted to build/CELL.spice by `make netlists`) and three hand-written levels in spice/. This page fixes the ports, polarities and currents that the cells agree on. Each cell's own sizes and their reasons are in its schematic.

## Conventions

- Supplies are `vdd` and `vss` on every cell that uses them. vdd is 1.62 to 1.98 V.
- The schematic is the source of each cell. gm_cell, bias_gen, tune_gen and replica_park are drawn by topology, with a text per group that gives the reasons for its sizes. tune_dac, cal_ladder, integrator and comparator are still symbols on a grid with a reason beside each device. `make netlists` writes the simulation netlists build/CELL.spice and the LVS netlists build/lvs/CELL.spice.
- Port order is the order in the tables below, and xschem keeps it by the order of the pin symbols.
- Every transistor has ad, as, pd and ps (the kit symbols' defaults do this), in both netlists.
- Repeated units are one symbol each. The parts of a split device carry all their names (M1A,M1B or M5A,M5B,M5C,M5D), and a series stack is an instance array whose inner nodes are a bus (MS1[1:4] runs from t1p through ms1[1:3] to t1n). The netlists name the devices M1A, M1B and MS1[1] to MS1[4]. Switches that repeat across several lines are an instance array on a bus of those lines (MNN[1:5] in replica_park on vbn,vbnc,vbt,vbs,vtn).
- Wire loads are capacitors to vss, sized from the routing length we expect (about 0.1 fF/um, 1 fF minimum). In the drawn cells they are parax_cap symbols with lvs_ignore=open, so the LVS netlists leave them out. They are named after their net in gm_cell and bias_gen (`CW_sp`) and `CW<n>` in tune_gen. In the other four cells they are still ideal capacitors (`CW<n>`, or `Cw_<net>` in tune_dac and cal_ladder), and both netlists are the same.
- Every internal net carries a wire load, except the inner nodes of the series stacks in gm_cell, bias_gen and tune_gen. Of the ports, only outp and outn of gm_cell, vbpt of bias_gen and vtune of tune_gen are loaded inside the cell. replica_park has no internal net. The bias and tune lines and the other nets between cells get theirs in the hand-written levels.
- No `m=` on a subcircuit of our own, and none on devices whose mismatch matters: repeat the instance, which an instance array does.
- Control lines from the search logic are full-swing sky130_fd_sc_hd levels and arrive in both polarities where a cell needs them (`name` and `name_b`).

## gm_cell

Positive transconductance: with inp above inn, differential current flows out of outp and into outn, and i(outp) = gm·(v(inp) − v(inn)). gm_nom is 135 uS: 100 uS scaled by 1.35 together with the capacitors and currents, for noise.

| Port | Function |
|---|---|
| inp, inn | Signal input, common mode 0.45 V |
| outp, outn | Signal output, common mode vcm |
| cmp, cmn | Gates of the triode sense stacks, tied to outp and outn at the level above |
| vbp | Gate of the tail and injection sources (PMOS, source at vdd) |
| vbpt | Reference for the top sources' gate, from bias_gen |
| vbpc | PMOS cascode gate |
| vbn | NMOS sink gate |
| vbnc | NMOS cascode gate |
| vbt | NMOS gate of the CMFB amplifier's tail and follower sinks, 1.25 uA per 20/4 unit |
| vbs | NMOS gate of the sink of the triode sense current |
| cmr | CMFB reference, the cm voltage that a cell's sense stacks give when its outputs sit at vcm (gate load only) |
| vtn | Gate of the local R8 sink M8 (NMOS, 1.35 units of tune_gen's vtn diode, which carries 2.5 I_tune in 2.5 units, so M8 carries 1.35 I_tune) |
| vtp | Gate of the tune-current copies M6 and M7 (PMOS, 0.675 I_tune into each pair source) |
| vdd, vss | Supply |

## bias_gen

The CMFB amplifier of a gm_cell compares the voltage cm of its triode sense stacks with cmr and drives pt, the gate of the cell's top sources, which a long resistor ties to vbpt. bias_gen makes cmr from two stacks equal to a cell's, with their gates at vcm, so cm equals cmr when the cell's outputs sit at vcm. The sense current comes from vbs, which a saturated stack with its gate at vcm sets, so the sense drop stays near a quarter of the triode's overdrive at every corner. vbt biases the amplifiers' tails and followers, from a diode (MNT) at 30 uA, so that its 90 pF of gates have settled before the first window at slow. vbn comes from a replica of half a cell side, so the sinks carry the pair current plus the top current and the CMFB only has to correct mismatch. The replica's top copy takes its gate from a diode of top-source fingers under a cascode, which holds the diode's drain where the cells' top sources have theirs, so the top current is a fixed ratio of vbt at every corner (27 units of 1.25 uA into five fingers, about 65 uA a side). vbpt is a second diode of the same kind and current, so it sits at the top sources' gate voltage at balance, and the resistor currents of the cells return there and not into the replica.

| Port | Function |
|---|---|
| ibias | 10 uA flowing into the pin from the chip's reference |
| vcm | Common-mode reference from cal_ladder (gate load only) |
| ibdac | 10 uA sourced out of the pin into tune_dac's reference |
| vbp, vbpt, vbpc, vbn, vbnc, vbt, vbs, cmr | Bias lines of the seven gm_cells |
| vdd, vss | Supply |

## tune_dac

I_tune = I_off + code·I_lsb, with I_off = 16 units and I_lsb = 1 unit of ibref/40 (4 uA + code·0.25 uA for a 10 uA reference).

| Port | Function |
|---|---|
| ibref | Reference current flowing into the pin (10 uA) |
| d0 ... d5 | Code bits, d5 the MSB |
| d0_b ... d5_b | Their complements |
| iout | Sinks I_tune from tune_gen; holds its current from 0.3 V to vdd − 0.5 V |
| vdd, vss | Supply |

## tune_gen

| Port | Function |
|---|---|
| itune | Takes the DAC current |
| vtn, vtp | Tune lines of the seven gm_cells |
| vtune | Monitor: the V_GB of a replica of a cell's R8 and tune diode, scaled to I_tune/4 |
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
| hold, hold_b | High: C_int off the replica and onto cp/cn (it stays high after done, while the replica is parked) |
| vdd, vss | Supply |

## replica_park

Once the search is done the replica is powered down and parked. Every bias line of the replica but vbpt and cmr reaches it through a transmission gate, and while park is high the gate opens and a small device pulls the replica's side to the line's off rail: vdd for the PMOS gates, vss for the NMOS gates. No device is in series with a current path of the replica, so it calibrates exactly as before. Its pt node stays on vbpt through the cell's own load resistor, and its outputs gop and gon are joined, so that it starts cleanly at the next reset. The search raises hold half a cycle before park, so C_int and its preload taps are already off gop and gon when they are joined.

| Port | Function |
|---|---|
| park, park_b | High: replica parked; low: bias lines through to the replica |
| vbp, vbpc, vtp | Shared PMOS gate lines |
| vbn, vbnc, vbt, vbs, vtn | Shared NMOS gate lines |
| vbp_replica, vbpc_replica, vtp_replica | The replica's own PMOS gate lines, at vdd while parked |
| vbn_replica, vbnc_replica, vbt_replica, vbs_replica, vtn_replica | The replica's own NMOS gate lines, at vss while parked |
| gop, gon | The replica's outputs, joined while parked |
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
| park | out | Replica parked; rises half a cycle after done, with hold kept high, and falls at a reset |

After the synchroniser takes the release, the search holds code 32 for WAIT = 35 cycles while the bias lines and the common-mode loops come up from power-up, then decides one bit in each of six trials of SETTLE = 2 cycles of preload, one window and one compare. done rises about 61 cycles after the release (61.25 when rst_n rises a quarter period before a clock edge).

Under ovr_en the search is held in reset, and hold and park are both high, so the replica is parked while the code is overridden.
