Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases through it by reading and arithmetic, with no circuit simulation. A second reading of the plan added three cases (R-1 to R-3). The first cut was then reviewed with simulations where the sign-off does not look (FC-1 to FC-12), and the revised plan was read again against short simulations (PR-1 to PR-5). The second cut answers both. The second cut was then reviewed in place (SC-1 to SC-8) and the plan read against it (PB-1 to PB-5); their rows follow PR-5. ST-1, last, is a start-up fault of the whole IP found after them. The table keeps each finding with its failing case, its severity, what was done about it and what covers it now. "Pending" means the part that covers it is not built yet, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A successive-approximation search keeps the largest code below the target, so quantisation is one-sided and the slow corner summed to -5.5%.
     - Major
     - The target ratio is set half a worst step high (3.624), so the error is centred at ±1.25%.
     - Rows cutoff and cutoff_mismatch. The logic bench with targets next to a code boundary and the model's worst step per corner are pending.
   * - DR-2
     - Single short soft switches give 1.7 to 3% sigma of gm between the replica and the filter cells.
     - Blocker
     - Each soft switch and the tune diode is a series stack of four short devices (60 um by 0.15 um in the first cut, 81 um now), not ten, to keep the whole-IP transient within its CPU time. The first cut missed row cutoff_mismatch (3.59 to 4.21 MHz over 20 samples at slow). The runs showed that the per-cell copies of the tune current and the string resistors matter as much as the switch thresholds, because they set each switch's gate drive. With those enlarged, one cell's gm at code 32 has 2.7% sigma (gm_cell bench, 20 samples at slow, down from 3.5%) and the row is met at 3.78 to 4.21 MHz, with little margin at the low end.
     - Row cutoff_mismatch (20 samples at slow) and the bench replica_mismatch.
   * - DR-3
     - d_cosim gives code 0 at any operating point, so a second deck driven through the override would run .ac and .noise at code 0.
     - Major
     - The second deck drives the same kit buffers from DC sources, and the calibrate bench fails when the decks disagree on vtune by more than a quarter LSB.
     - The calibrate bench at every corner and sample (figure vtune_error_lsb).
   * - DR-4
     - A four-input StrongARM comparing two 300 mV differential signals turns common-mode differences into about 1.4% of gm.
     - Major
     - C_int is preloaded to -V_th and integrates towards zero, so a two-input comparator decides a sign near vcm.
     - The comparator bench (offset per sample, 20 samples at slow) and row cutoff_mismatch.
   * - DR-5
     - Flipping C_int counts the replica-output parasitic twice, 4.8% high at tt.
     - Major
     - The comparator is connected only after the hold switch opens. The integrator bench showed that C_eff rises by only about 0.2 pF per pF of P, not 2, because the plates sit near -V_th/2 when they are flipped, so most of the charge lost to P comes back. C_int stays at 12.1 pF and the filter capacitors are trimmed to the code found at tt.
     - Row cutoff_tt, and the integrator bench (ceff_pf, p_ff).
   * - DR-6
     - The flip cancels offsets only for a 50% clock, and a 45/55 clock moved fc by about 2.5%.
     - Major
     - V_r doubled to 150 mV, long sinks, duty cycle specified at 45 to 55% and budgeted at ±0.5%.
     - The crossing runs at 45% and 55% duty with 20 samples at slow (Crossing runs). Without mismatch the duty moves nothing. With it the code moves by one LSB in seven samples and by no more, and every sample stays inside the cutoff window at both duties (circuit of commit 07f8716).
   * - DR-7
     - Preloading C_int while the replica still sees ±V_r/2 leaves gm·V_r·R_on on it.
     - Major
     - The replica's inputs sit at vcm during the preload. At the four corners the residue is at most 0.05% of V_th. Still open: in 20 mismatch samples at slow it reaches 0.43%, because the replica's common-mode loop is held open while the ladder taps preload its outputs, and its amplifier's offset drives current into the taps.
     - The calibrate bench prints the worst preload residue (preload_residue_pct) at every corner and sample.
   * - DR-8
     - 1/f noise of the folded-cascode sinks at L = 1 um gave about 330 uVrms.
     - Major
     - The sinks and every current source in the signal path are 2 to 4 um long.
     - Row noise at every corner.
   * - DR-9
     - G_in, G_rs and G_12 all sense N1, so one cell's margin overstates the filter's.
     - Major
     - The cmfb bench opens every cell's sense lines on a node together with one common-mode probe, node by node, and prints the margin of each.
     - Row cmfb_stability at every corner.
   * - DR-10
     - A cascode standing on a triode CMFB device gives 0.5 to 1 MΩ a side and moves fc by +1.8% at fast.
     - Major
     - A saturated top source sits between the triode pair and the cascode. Still open: the gm_cell bench gives 0.9 to 1.6 MOhm a side over the corners (second cut), short of the 4 MOhm budget. The top side gives 20 to 32 MOhm, and the folding node is held down by the drain conductance of the short pair devices. The loss shows in the cutoff rows, which are met at every corner.
     - The gm_cell bench (rout_mohm at every corner) and row cutoff at fast.
   * - DR-11
     - The tune range's ends lie at passive and temperature combinations that no locked corner holds.
     - Minor
     - The crossing runs include both combinations.
     - The crossing runs (Crossing runs).
   * - R-1
     - At power-up the first bits can be decided before vbn has charged its sink gates, and a wrong MSB stays, while every bench started from a settled operating point.
     - Major
     - The search waits 35 cycles after the synchroniser before the first bit, and vbn is driven by a half-scale replica of a whole cell side (45 uA). At slow the bias lines, vcm and the replica's common mode settle within 5 mV about 5.8 us after the supplies arrive, and with rst_n released as they arrive the first window opens 9.8 us after them. The calibration ends 61.25 cycles after the release. The calibrate transient ramps vdd, ibias and vref up from zero over 1 us (20 ns in two rows) and releases rst_n as they arrive. rst_n may be released as soon as vdd, vref and ibias are valid.
     - The calibrate bench at every corner and sample starts from the ramp and prints bias_settle_mv, the error of the bias lines at the first window against their final values, and startup_margin_us, the time from the last moment that a bias line, vcm or the replica's common mode is 5 mV from its level before the first window to that window. Own rows bias_settle (5 mV), startup_margin with its mismatch and 20 ns rows (at least 2 us), startup_cutoff and startup_cutoff_mismatch.
   * - R-2
     - No bench puts the extracted transconductor back into the filter, so every row can pass on schematics while layout excess phase lowers fc.
     - Major
     - The drawn gm_cell gets a configuration of kind analog, and calibrate and cmfb then simulate it in all seven places.
     - Pending (the drawn gm_cell).
   * - R-3
     - The cmfb bench sees the replica only in the preload state, where the ladder taps hold its outputs and its loop has no unity-gain crossing.
     - Major
     - The cmfb bench drives the integrator's controls from DC sources and measures the replica in both halves of the window and in hold. A loop with no unity-gain crossing leaves its measure empty, and the run fails. A balanced resistor holds the replica's outputs near mid-window, since an integrating state has no DC solution.
     - Row cmfb_stability at every corner, and the planted fault replica_sense_swap, which opens the replica's loop.
   * - FC-1
     - At ff, 1.98 V, 85 C with high passives the first cut calibrated to 4.367 MHz, and the error grew with temperature and with the passives, outside the replica's view.
     - Blocker
     - A split run (cutoff_split, below) compared the filter's cutoff with gm over the MIM-only node capacitance at fixed codes 32 and 58 over 18 points each. On the first cut it spread 7.2 and 8.2 points, mostly from the cells' delay (2.4 to 2.9 ns), with the common mode adding 2 points at code 58. The delay was cut at its cause (FC-9 of the cell, PR-4), the common mode held by the new CMFB (FC-2) and N2 and N3 made MIM-dominated by the retrim (FC-12). The same split on the second cut with its first amplifier spread 1.6 and 2.2 points; it was not run again on the final amplifier, which changes no device of the signal path. The locked corner fast_high_passives holds every row.
     - Row cutoff at fast_high_passives (4.076 MHz); the split run, `PYTHONPATH=python python3 -m powtune.cutoff_split`, recorded in the design failure notes.
   * - FC-2
     - At fast, mismatch seed 13 gave THD -35.6 dB with every node 110 mV low, because the triode CMFB had about 82 mV of common mode per uA of imbalance.
     - Major
     - The triode sense stays, in voltage mode: two stacks of ten short devices feed a tracked sense current, so the sense drop is a fixed share of the triode's overdrive. NMOS followers and a source-degenerated NMOS pair with a PMOS mirror load make an amplifier whose high-impedance output drives the top sources' gates, with a lag network (RZ and a PMOS gate capacitor) for the crossover and a load resistor to the reference line vbpt for a finite DC gain (now 5.2 mV per uA at fast, gm_cell bench), so that the three cells on N1 do not fight over their offsets. A first version with a diode load and a mirror ratio of ten set the common mode by the mirror's one-finger device and spread it over 500 mV in 20 samples (Design failures). Under mismatch the nodes spread, with a sigma of 30 to 37 mV at the calibrated code over the 20 samples at slow. A split by device group put the amplifier's load mirror and the vbpt diode first, weighed against a shallow sense, so the offsets after the sense counted several times at the node. A longer RL and a longer load mirror were tried and reverted. The sense current is now one and a half times bias_gen's (MC3 and MNR 6/8), so the stacks drop 94 mV at slow and 288 mV at fast, and the worst node sits -41 to +25 mV from vcm in the 20 samples at slow and -50 to +45 mV at fast, against -120 to +52 and -106 to +84 mV before. out_cm_mismatch and thd_mismatch stay pending (Design failures, node common mode under mismatch).
     - Own rows node_cm, replica_cm, cm_systematic and out_cm_mismatch; calibrate prints out_offset_mv.
   * - FC-3
     - Noise at fast under mismatch reached 305 uVrms.
     - Major
     - Capacitance, gm and currents of the cells scaled by 1.35 together (strings 1/1.35, C_int and node capacitors 1.35). One sample at fast still reached 306.8 uVrms, because its common mode moved it to code 19; with the deeper CMFB sense of FC-2 the 20 samples calibrate to codes 24 and 25 and give 268 to 287 uVrms (calibrate bench).
     - Row noise at every corner and own row noise_mismatch over 20 samples at fast.
   * - FC-4
     - The 20 samples at slow spread the calibrated cutoff with 2.6% sigma.
     - Major
     - The bench replica_mismatch splits the sigma of gm_replica/gm_filter by device group. On the first cut the injection and tail sources led (0.75% of 0.89%); they are now 2 um long. On the final cells the whole is 0.75%, led by the switch stacks (0.52%), the injection and tail sources (0.40%) and the tune copies (0.34%) (CI run, 20 samples at slow).
     - Bench replica_mismatch (stretch rows, 20 samples at slow) and row cutoff_mismatch.
   * - FC-5
     - 1.5 MOhm a side at fast; vbpc at 42 mV at slow with its sink in triode; 23 to 55 mV of sink margin.
     - Major
     - vbpc comes from a diode at a fixed current density above the cascodes' (0.16 V at slow, 0.69 V at fast); the top sources no longer stand on the triode pair and keep 0.24 to 0.26 V; the folding node sits at 0.17 to 0.20 V. The output resistance is still short: the NMOS side is limited by the short pair devices' drain resistance, and three attempts are recorded with the pending row.
     - Own row output_resistance (pending, best 0.91 MOhm at fast); gm_cell bench prints top_source_vsd_v, sink_vds_v and vbpc_v.
   * - FC-6
     - replica_sense_swap opened the replica's loop and the cmfb run gave no figure.
     - Major
     - The cmfb bench prints each loop's gain at 10 kHz; an open loop reads -200 dB, and the own row cmfb_loop_gain (at least 20 dB) catches it.
     - Fault replica_sense_swap, caught by row cmfb_loop_gain.
   * - FC-7
     - The THD record overlapped the calibration and the bench exited 0 after reporting it.
     - Minor
     - The transient ends at 20 us (26 us until the run-time changes of PR-5) and the THD record starts 2 us after done; every failure the bench detects makes it exit non-zero after printing what it got.
     - The calibrate bench at every corner and sample.
   * - FC-8
     - At fast, vtune rose to 2.3 V when the code first stepped.
     - Minor
     - The cause is the channel charge of tune_gen's long sink MN2, drawn from its floating drain as it turns on. A 1 uA bleed (RBL) keeps the diode stack conducting; vtune stays below 1.45 V at tt, slow and fast, and the cells' G, loaded by 2 pF of switch gates, stays within 40 mV of A.
     - Scratch start-up runs recorded in the design failure notes.
   * - FC-9
     - At slow, code 63, the tune sink left saturation; the DAC output sat under its stated compliance; the worst step at slow was 2.6%.
     - Minor
     - M8 is 108/5 and tune_gen's mirrors are twice as wide, so itune sits at 0.40 V at slow, code 63, and the DAC's compliance is tested from 0.3 V. The worst step at slow is 2.6% (gm_cell bench); the filter is trimmed at the gm halfway between two codes at tt, which centres the quantisation for the real step.
     - Benches gm_cell (step_worst_pct) and tune_dac (compliance_pct from 0.3 V).
   * - FC-10
     - The leaf schematics were generated grids with ideal wire loads.
     - Major
     - tools/schgen.py and xschem/src/ are retired; gm_cell, bias_gen and tune_gen are drawn by topology with parax_cap wire loads that the LVS netlist (build/lvs/) leaves out, each checked device for device against the netlist it replaced. The other four cells keep their grids until they are drawn.
     - `make netlists` builds both netlist sets.
   * - FC-11
     - Documents claimed more than the files showed.
     - Minor
     - The review table, the README and the cell notes were corrected to what the files show.
     - This page, the README and Cells and their ports.
   * - FC-12
     - The group delay rose towards the cutoff, 3.8 ns of variation to 3 MHz at tt.
     - Minor
     - Each node's capacitance, parasitics and the cells' CMFB capacitors included, follows c1 : l2 : c3 of the prototype.
     - calibrate prints gd_var_ns: 0.68 to 1.17 ns over the corners (ideal 1.1 ns).
   * - PR-1
     - Ten 20/0.15 devices per stack would leave the range short at fast_high_passives.
     - Blocker
     - Each stack is four 81/0.15 devices (total W/L 135); gm at code 63 is 172 uS at fast_high_passives.
     - gm_cell bench, bias_settle row.
   * - PR-2
     - +-25 mV is worth +-2% of cutoff at code 58, and width can't give the triode CMFB its gain.
     - Major
     - See FC-2: a gain stage between the triode sense and the top-source gates.
     - Own rows cm_systematic and node_cm.
   * - PR-3
     - 230 uVrms at the lowest fast code did not fit the power.
     - Major
     - Scaled by 1.35. Power at tt is 3.91 mW, over the plan's 3.6 mW and within the 4 mW limit: the CMFB amplifier, the top current raised to 62.5 uA for THD and the 30 uA vbp diode cost the difference.
     - Rows power and noise.
   * - PR-4
     - The cells lagged 2.4 to 2.9 ns at 4 MHz and moved the cutoff -1% to +2.3% over the corners.
     - Major
     - Sinks 135/2, folding node raised, cascodes 80/0.75, pair 360 um a side. The delay is 0.5 to 0.9 ns at codes 32 and 63, over the plan's 0.7 ns at code 63.
     - gm_cell bench prints delay_code0/32/63_ns at every corner.
   * - PR-5
     - The plan's run length would not fit CI in 30 minutes.
     - Major
     - The transient ends at 26 us. Both decks solve with KLU, the small-signal deck's operating point is seeded from the transient's last half signal period, and the gm_cell bench solves each code once. One calibrate run took 3 min 41 s on one thread before and 2 min 27 s to 2 min 41 s after (tt and slow, `signoff sim ... calibrate --samples 0 -j 1`, with other runs sharing the machine), with the same code and figures within a few parts in 10^4. With the larger cells of the second cut's margins one run took about 5 minutes at slow, and CI 54 minutes; the small-signal deck now goes straight to gmin stepping at each of its seven operating points (174 s to 38 s at tt with the same records), THD is taken over one period, the transient ends at 20 us, and its largest step is 20 ns instead of 5 ns (design failure notes, run time).
     - CI time, in the closing figures.
   * - SC-1
     - The ladder turned cell-to-cell gm errors into 3.3% sigma of calibrated cutoff at slow, with sample 13 0.2% inside the window, and the replica's code departed by 0.72 codes sigma from what the filter's common part asked for.
     - Blocker
     - Gate area on the tune diode stack (ten 202/0.15), the fifth switch (five 101/0.15) and the tail (four 162/2.8), wider R8 and source segments, short tune copies (27/1) and a 2.5 I_tune vtn diode in tune_gen, with the bias_gen and tune_gen counterparts sized alike. One cell's gm spreads 0.496% about the six cells' mean (replica_mismatch bench, 20 samples at slow), from 0.60%, and the replica's gm against the filter cells' mean 0.453% sigma, from 0.75%. The vbt diode at 30 uA ended the wrong first bits of five samples. The calibrated cutoff has 1.77% sigma at slow, 1.75% at fast and 2.09% at fast_high_passives, and its worst sample at slow is 4.174 MHz, +4.35% (CI run of commit bd457b8; 1.84% at slow in the CI run of commit 911bb50 and 2.04% in the run of commit 8055b8d, where one sample ended a code lower). Of the 1.84% of 911bb50, the cell-to-cell ratio part is 1.33% and the replica-side rest 1.10% (0.48 codes, 0.29 of it quantisation); part of the rest has no measured cause yet (design failure notes). tune_settle reads 0.05 to 0.14% at the four corners against 0.2%, and bias_settle at most 0.98 mV in the samples at slow (CI run of commit bd457b8).
     - Own rows cell_gm_sigma (0.35%) and cutoff_sigma (1.5%), both pending with their attempts; replica_ratio (gate, 0.5%), tune_settle and bias_settle met; locked row cutoff_mismatch.
   * - SC-2
     - The top sources carried 49.0 uA at slow and 52.6 uA at tt against 46 uA of peak signal current, and sample 17 at slow gave -22.4 dB of THD.
     - Major
     - The top current is set as a ratio by cascoded top-source diodes in bias_gen, and is 62.9, 65.2 and 67.2 uA a side at slow, tt and fast (gm_cell bench). The least current left above the signal on the starved side is 18.5 uA at the four corners (slow) and 10.8 uA over the samples (slow, sample 17). THD over the 20 samples is -42.1 dB at worst at slow and -41.5 dB at fast, but -39.5 dB at fast_high_passives (sample 11), where three samples miss -40 dB (CI run of commit 911bb50).
     - Own rows top_current_headroom and top_current_headroom_mismatch met; thd_margin (-42 dB at the four corners) met at -43.3 dB; thd_mismatch met at slow and fast and pending at fast_high_passives.
   * - SC-3
     - After done the replica's outputs stayed on the V_th taps, and its CMFB pushed its offset current into the ladder, so vcm, the reference of every node, ranged 0.423 to 0.473 V over the 20 samples at slow. The output common mode into the ADC reached 0.383 V in one sample while node_cm, taken against vcm, read -41 mV.
     - Major
     - After done the replica is parked by the leaf cell replica_park. Its bias gates go to their off rails through transmission gates, with no device in its current paths, its outputs are joined once hold has taken C_int off them, and its pt stays on vbpt. The search keeps hold high after the last bit and raises park half a cycle later. At tt vcm rose from 0.4408 to 0.4464 V and the output common mode went from -8.6 to -3.5 mV against 0.45 V (calibrate bench on the schematic, before and after). A scratch calibrate transient on the schematic with a second reset after done calibrated again through the same trial codes to the same code at tt (29) and slow (34), with the integrator's end values within 0.15 mV of the first search's.
     - Own rows out_cm_abs at every corner and out_cm_abs_mismatch over 20 samples at slow and at fast.
   * - SC-4
     - The CMFB amplifier's tails sat 43 mV above saturation at slow.
     - Minor
     - Tails of 20/4 units, followers 40/0.5, pair 20/0.5. The gm_cell bench prints the worst device of the free cell's signal path, CMFB amplifier and bias replicas and its margin: 101.3 mV at slow (sink M10A), 82.9 mV at tt, 62.8 mV at fast and fast_high_passives. The sinks sit at the folding node (0.186 V), and at 85 C their V_DSAT grows; raising the folding node cost THD at the signal trough (design failure notes).
     - Own row saturation_margin, pending at tt, fast and fast_high_passives.
   * - SC-5
     - filter_ac, tune_dac, cal_ladder, comparator and integrator were never run in CI.
     - Minor
     - Own rows filter_gm_c (-3 dB frequency against gm/C at code 32, band about the tt value), dac_step and dac_step_mismatch (worst DNL, 20 samples at slow), ladder_ratio and ladder_ratio_mismatch, comparator_offset (20 samples at slow) and comparator_delay, and integrator_ceff.
     - Those rows, at every corner.
   * - SC-6
     - The cmfb bench printed the worst margin of the loops that crossed 0 dB, so a loop that kept its gain to the end of the sweep dropped out.
     - Minor
     - pm_deg is printed only when every loop with gain at 10 kHz crosses 0 dB and has none left in the last decade of the 1 kHz to 2 GHz sweep; otherwise the bench prints an error that names the loop, which fails the run. Scratch runs of the tt deck with the sweep cut to 50 MHz and to 5 MHz failed on all six loops by name. The planted fault replica_sense_swap leaves the replica's loops with no gain at 10 kHz (-200 dB), so it is still caught as a miss of cmfb_loop_gain.
     - Row cmfb_stability at every corner.
   * - SC-7
     - With a run folder whose path held capital letters, wrnodev wrote the seed records into a lowercased folder that did not exist, and every sample failed.
     - Minor
     - The calibrate decks write every record by its bare name into the run folder, where ngspice is started, and quote their includes, since the path may also hold spaces.
     - The pytest tests of the deck writers and a small ngspice run on a folder with capitals and spaces; the calibrate runs of the parked replica went to such folders.
   * - SC-8
     - Row cm_systematic judged node_cm_mv (0.6 to 3.2 mV over the corners), not the filter nodes against the replica's inputs in the windows, cm_vs_replica_mv, which read -9.6 to +8.2 mV.
     - Minor
     - The row judges cm_vs_replica_mv. With the replica parked the ladder is no longer loaded after done, and the figure reads -3.7, +1.8, +2.6 and +3.4 mV at tt, slow, fast and fast_high_passives (calibrate bench on the schematic).
     - Own row cm_systematic at every corner.
   * - PB-1
     - 62 uA of top current left 6.5 uA in the worst sample, not 15.
     - Major
     - The rows ask 15 uA above the nominal peak at every corner and 5 uA on the starved side of every sample. The least is 18.5 uA at the corners and 10.8 uA over the samples at slow and fast_high_passives (CI run of commit 911bb50).
     - Own rows top_current_headroom and top_current_headroom_mismatch.
   * - PB-2
     - bias_gen and the CMFB amplifiers cannot pay for 62 uA of top current within 4 mW.
     - Blocker
     - The parked replica draws nothing once done: power at tt went from 3.969 to 3.462 mW with the top current unchanged (calibrate bench on the schematic). A reset powers it up again, and the search's bias wait covers its settling (see SC-3). With the top current then raised to 65.2 uA a side at tt, the power at tt is 3.861 mW (calibrate bench on the schematic, circuit of commit 8055b8d).
     - Row power and own row power_budget (3.9 mW).
   * - PB-3
     - Four times the gate area would load the bias and tune lines four times.
     - Major
     - The tail grew 2.1 times and MD's area went to G only; vbt's diode runs at 30 uA, and tune_gen's vtn diode at 2.5 I_tune. bias_settle is at most 0.68 mV at the corners and 0.98 mV over the 20 samples at slow (CI run of commit bd457b8); tune_settle, the tune lines within SETTLE cycles after a step, is 0.05 to 0.14% at the four corners, and 0.04 to 0.09% at code 0.
     - Own rows bias_settle and tune_settle.
   * - PB-4
     - The error budget did not close at 20 samples.
     - Major
     - The replica's gm against the filter cells' mean is 0.453% sigma at slow (replica_mismatch bench, 20 samples), inside 0.5%. The calibrated cutoff's sigma is 1.77% at slow against 1.5%, from the cell-to-cell spread (0.496% against 0.35%) and a replica-side rest not yet traced in full; the worst sample is +4.35%, inside the budget's ±4.5% (CI run of commit bd457b8).
     - Own rows replica_ratio (met), cell_gm_sigma and cutoff_sigma (pending); locked row cutoff_mismatch.
   * - PB-5
     - The small-signal deck held every phase of the search at 0, which preloads C_int from the V_th taps with the replica on, so .op, .ac and .noise saw the replica unparked, and the agreement of the decks was checked on vtune only, which does not depend on vcm.
     - Major
     - The deck holds every phase at the level that the transient ends on (hold and park high, the rest low), and the bench fails unless the decks agree on vcm within 0.5 mV as well as on vtune within a quarter LSB. They agree on vcm within 5 uV at the four corners (calibrate bench on the schematic).
     - The calibrate bench at every corner and sample (vcm_error_mv, vtune_error_lsb).
   * - ST-1
     - Released as the supplies arrived, the search decided the MSB inside the power-up upset: slow calibrated to 3.56 MHz, 7 of 20 samples missed 7% (calibrate bench, schematic).
     - Major
     - A 35-cycle wait, 4 us past the settling.
     - Own rows of R-1.
