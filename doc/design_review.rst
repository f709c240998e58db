Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases through it by reading and arithmetic, with no circuit simulation. A second reading of the plan added three cases (R-1 to R-3). The first cut was then reviewed with simulations where the sign-off does not look (FC-1 to FC-12), and the revised plan was read again against short simulations (PR-1 to PR-5). The second cut answers both. The table keeps each finding with its failing case, its severity, what was done about it and what covers it now. "Pending" means the part that covers it is not built yet, and the item stands in signoff/pending.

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
     - Each soft switch and the tune diode is a series stack of four short devices (60 um by 0.15 um), not ten, to keep the whole-IP transient within its CPU time. The first cut missed row cutoff_mismatch (3.59 to 4.21 MHz over 20 samples at slow). The runs showed that the per-cell copies of the tune current and the string resistors matter as much as the switch thresholds, because they set each switch's gate drive. With those enlarged, one cell's gm at code 32 has 2.7% sigma (gm_cell bench, 20 samples at slow, down from 3.5%) and the row is met at 3.78 to 4.21 MHz, with little margin at the low end.
     - Row cutoff_mismatch (20 samples at slow). The block mismatch run of the seven cells is pending.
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
     - A crossing run at 45% and 55% duty with 20 samples at slow, recorded outside CI (pending).
   * - DR-7
     - Preloading C_int while the replica still sees ±V_r/2 leaves gm·V_r·R_on on it.
     - Major
     - The replica's inputs sit at vcm during the preload. At the three corners the residue is at most 0.08% of V_th. Still open: in 20 mismatch samples at slow it reaches 0.23%, because the replica's common-mode current flows into the ladder taps while they preload C_int.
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
     - A saturated top source sits between the triode pair and the cascode. Still open: the gm_cell bench gives 1.5 to 2 MOhm a side over the corners, short of the 4 MOhm budget. The top side is far above it, and the folding node is held down by the drain conductance of the short pair devices. The loss shows in the cutoff rows, which are met at every corner.
     - The gm_cell bench (rout_mohm at every corner) and row cutoff at fast.
   * - DR-11
     - The tune range's ends lie at passive and temperature combinations that no locked corner holds.
     - Minor
     - The crossing runs include both combinations.
     - The recorded crossing runs (pending).
   * - R-1
     - At power-up the first bits can be decided before vbn has charged its sink gates, and a wrong MSB stays, while every bench started from a settled operating point.
     - Major
     - The search waits 13 cycles after the synchroniser before the first bit, and vbn is driven by a half-scale replica of a whole cell side (45 uA). With 8 cycles the case held: after the sinks were widened to 400 um, vbn took about 3 us to charge at slow, and in one of 20 mismatch samples vbpt was still 48 mV from its final value when the first window opened. The calibration now ends after 39.5 cycles. The calibrate transient ramps vdd, ibias and vref up from zero over 1 us and releases rst_n at 2.125 us. vdd, vref and ibias must be valid when rst_n is released.
     - The calibrate bench at every corner and sample starts from the ramp and prints bias_settle_mv, the error of vbn and vbpt at the first window against their final values. The project's own row bias_settle holds it within 5 mV, and the 20 samples at slow stay within 0.9 mV.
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
