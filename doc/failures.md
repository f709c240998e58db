# Design failures

Each failure we met while building the first cut, with its cause and the fix. Figures come from the schematic benches named with them.

## Pair devices rejected by the binned models
An input pair drawn as one 200 um device stopped a plain ngspice run with "could not find a valid modelname". The kit's binned pfet models end at W = 100 um, and the binning takes the total width. The sign-off runs use the kit's continuous models, which take the wide device, so the pair is kept as two 200 um instances a side. Scratch runs must use the same model set.

## Tune diode left open
tune_gen's input diode had its drain on itune and its gate on vtp, two separate ports with nothing between them, and the operating point failed with a singular matrix at vtp. A res_high_po of about 1 kOhm now closes the diode from itune to vtp. It also filters the DAC's code steps into the tune line.

## Top sources starved on the CMFB node
With the top sources on vbp, their sources sit on the CMFB node below vdd while vbp is made by a diode at vdd. They carried 9 uA instead of 40 uA, and a free cell's outputs settled at 0.30 V (gm_cell bench, tt). The top sources now have their own gate, vbpt, from a replica of the triode with its gate at vcm and a top source. A second replica sums a top source and one side's pair current, so vbn makes the sinks carry exactly what the cell needs. A free cell now sits at 0.43 V.

## Triode replica out of the triode region
The first triode replica (W = 1, L = 0.3, 20 uA) dropped 0.38 V and saturated, so the replica no longer matched the cells. It is now W = 2 (W = 4 in the cell) and drops about 0.11 V.

## Top cascode gate too high
The top cascode gate came from a W = 4, L = 1 diode and sat at 0.54 V, which left the top sources 0.05 V of drain-source voltage. The output resistance fell to 0.46 MOhm. A narrow long diode (W = 1, L = 2) now puts vbpc near 0.11 V at tt.

## Tune range folded over at high codes
With R8 at about 10 kOhm the gate node G fell to 0.19 V at code 32, the local tune sink left saturation, and gm reached only 106 uS at code 32 and 120 uS at code 63 (gm_cell bench, tt). R8 is now about 3.3 kOhm, the sink is four times wider, the switches are 60 um wide, and the last string segment is short, which gives 58, 107 and 148 uS at codes 0, 32 and 63.

## Integrating states without an operating point
The cmfb bench found no unity-gain crossing for the replica while integrating. A constant reference current into a floating C_int has no DC solution, so the operating point put the replica's outputs at the rails and its CMFB out of range. The bench now holds the outputs near mid-window with a balanced 10 kOhm resistor between them, which leaves the common-mode loop untouched.

## DAC bench load below compliance
A small diode load on the DAC output put iout at 0.16 V at slow and gave a 1.9% gain error. The bench now loads the DAC with a copy of tune_gen's own input diode. Note that this diode still puts iout at 0.47 V at slow and 20 uA, below the 0.5 V that the DAC promises; the DAC holds its current to 0.1% down to 0.3 V.

## Comparator decisions flipped by a coarse time step
With a fast tail the comparator gave inverted decisions for 1 mV inputs at a 0.5 ns time step (tt). The tail device is now weaker (W = 4, L = 1), and decisions are right down to 0.1 mV at a 0.5 ns step.

## Complement phases leading the true ones
Through inv_2 the complement of a phase led its true line by up to 230 ps at slow. logic_io now uses clkinv_1 for the complements, and the worst skew is 99 ps.

## Reset released on a clock edge
The calibrate bench first released rst_n exactly on a rising clock edge, so the synchroniser could take it one cycle early or late. Release then moved a quarter period later (2.125 us); the bench now releases at the end of its supply ramp, with the clock's edges a quarter period late (Start-up with rst_n released as the supplies arrive).

## Common-mode loops near oscillation at slow
With 80 um, 1 um long top sources and 0.3 um triode devices, the cmfb bench gave 17 degrees of phase margin on node N2 and 20 degrees for the replica in hold at slow, with crossovers near 100 MHz. At slow the triode pair runs near its threshold, so the loop gain is highest there, and the large top sources put a pole at the CMFB node. The top sources are now 40 um by 0.5 um, the triode devices 0.15 um long, and each output carries 0.3 pF of MIM to vss. The worst margin is now about 81 degrees at slow and about 92 degrees at tt and fast (cmfb bench).

## Triode devices saturated at slow
At 0.3 um the CMFB triode devices saturated at slow (0.36 V across them), the replica's vbpt line fell to 24 mV and the top sources were left in triode, so the output resistance dropped to 0.96 MOhm. At 0.15 um they have a lower threshold and stay in the triode region.

## THD at fast limited by the folding node
THD at the calibrated code was -38.6 dB at fast. Halving the input improved it by 20 dB, which pointed at the output cascode leaving saturation at the 0.28 V trough with the folding node at 0.21 V. Lowering the folding node alone put the 200 um sinks into triode and cost 6% of gm. The sinks are now 400 um wide at 4 um, and the cascode gate diode is wider, so the folding node sits at 0.13 to 0.16 V. A filter transient at fast, code 18, gave -47.3 dB.

## Excess phase from the wider sinks
The wider sinks add capacitance at the folding node, whose pole sets each cell's excess phase. At the same code the filter's cutoff rose by about 6%, which the replica does not see because it integrates a constant. The filter capacitors were trimmed again at the calibrated code at tt. The excess phase still varies over the corners, and the drawn cell will add its own.

## Calibrated cutoff spread by mismatch
In 20 mismatch samples at slow the calibrated cutoff ranged from 3.59 to 4.21 MHz, and two samples fell outside the 7% window (calibrate bench). The replica and the filter cells are different devices, and one cell's gm at code 32 had 3.5% sigma (gm_cell bench, 20 samples at slow). Widening the diode stack alone changed nothing. The string resistors were doubled in width, the local tune-current sink and the injected copies were made 10 um and 4 um long, and the tune diode was made a full copy of a switch stack, with R8 raised to keep the tuning range. The sigma fell to 2.7% at code 32 and to 0.7% at code 63, and the 20 samples now calibrate to 3.78 to 4.21 MHz. The low end has only 1.6% of margin, and the rest of the spread comes from the gate drive of the switches, which depends on each cell's own tail and tune currents.

## Bias still moving at the first bit
With the wider sinks the vbn line carries about 200 pF, and at slow it took about 3 us to charge after the supply ramp. Until it settles, the replica's outputs push their common-mode current through the preload switches into the ladder, which lifts vcm to 0.54 V and holds vbpt near 0.07 V. With a wait of 8 cycles, one of 20 mismatch samples at slow opened its first window with vbpt 48 mV short of its final value. The wait then went to 13 cycles, which put the first window at 6.4 us and the end of the calibration at 39.5 cycles; it is 35 cycles since (Start-up with rst_n released as the supplies arrive).

## Ladder loaded by the replica during preload (open)
During every preload the replica's outputs are tied to the vthp and vthn taps, so any difference between the replica's own common-mode point and vcm flows as current into the ladder. At slow the taps sit about 5 mV lower in preload than in the window, and V_th differs by about 1 mV, or 0.3%. The preload residue reached 0.23% of V_th in 20 mismatch samples at slow (0.54% before the longer bias wait), against at most 0.08% at the three corners. A buffered preload or a lower ladder impedance would remove it. With the second cut's amplifier, whose loop is held open during the preload, it reached 0.43% in the 20 samples at slow of the sign-off run (preload_residue_pct), against at most 0.05% at the four corners.

# Second cut

Failures met while closing the corners and mismatch on the schematic. Unless a bench of the project is named, the figures come from scratch block runs of the cell with its bias_gen and tune_gen (outputs held or free as stated), made while the sizes were chosen.

## Triode sense with a fixed current has no gain at fast
A first CMFB with the triode pair in voltage mode, fed by a fixed sense current, dropped 11 mV across the pair at slow and 4 mV at fast, against an overdrive of 0.22 and 0.57 V. The sense gain (drop over overdrive) fell to about 0.03 at fast, so an amplifier offset of 0.3 mV alone would move the output common mode by 10 mV. The sense current now comes from a saturated copy of the triode stack with its gates at vcm, which tracks the overdrive squared, so the drop stays near a quarter of the overdrive at every corner (24 mV at slow, 84 mV at fast; gm_cell bench, sense_drop_v).

## NMOS pair cannot take a node near vdd
The sense node sits 25 to 85 mV below vdd. An NMOS pair with its gates there and PMOS diode loads has a negative drain-source voltage at slow, because the PMOS diode needs about 1.0 V and the NMOS gate-source only 0.65 V. NMOS followers on both inputs shift the sense and reference nodes down by a gate-source voltage first.

## Mirror ratios set the common mode
With ML2 10 um wide and the top sources 54 um, and the sink replica built at half scale from other widths, the free cell's output sat 41 to 70 mV off vcm at tt and slow. A scratch mirror test showed why: two mirrors of nominal ratio 5 gave 4.64 and 4.44, because the kit's threshold depends on the total width, and a replica copy at 0.74 V drain-source against 0.22 V in the cell carried 4% more. The amplifier's load, the top sources and the replica are now built from identical 2.5 um fingers, and bias_gen's sink replica is half of one cell side made of single instances of the cell's own devices, with a copy of half the amplifier at its balance. The free cell now sits within 1.5 mV of vcm at every corner (gm_cell bench, out_cm_v).

## Replica loop stuck at zero current
With the amplifier's tail on vbn, the replica that makes vbn needed vbn to start its own top copy, and vbn stayed near 40 mV for 10 us after power-up, so the search at tt ran to code 63 (calibrate bench, tt, bias_settle_mv -232 mV). The amplifier's tails and the followers now have their own line vbt, a plain mirror of ibias.

## Output clipped by the top current
With 50 uA in each top source the output clipped at 0.23 V differential and THD was -20 dB at tt (calibrate bench). At the first cell the signal current reaches about 42 uA, so the top sources now carry 62.5 uA (THD -50 dB at tt, -41 dB at fast_high_passives; calibrate bench).

## vbp settled in 9 us
The injection and tail sources moved to 2 um for matching put about 90 pF on vbp, and the 10 uA diode needed 9 us to bring it down after power-up, past the first window at 6.4 us. The vbp diode now runs at 40 uA. bias_settle_mv is below 0.5 mV at every corner (calibrate bench).

## vtune pushed above the supply
When the tune current first flows, the channel of tune_gen's long sink MN2 forms by drawing charge from its drain, which floats while the diode stack is off. vtune rose to 2.0 V at tt with vdd at 1.8 V (scratch tune_gen run with a 0.5 us current ramp, and the calibrate transient). A 1 uA bleed (RBL) keeps the stack conducting, and the peak stays below 1.45 V at tt, slow and fast in the same scratch run. The cells' gate nodes carry about 2 pF of switch gates and stayed at most 40 mV above A.

## Cell delay from the folding node
The cell lagged 2.2 to 3.0 ns at 4 MHz with the first cut's sizes scaled. The folding node carried the sinks' gate-drain capacitance, which grows near the triode edge (0.19 pF a device at a 0.15 V folding node), their junctions and the cascode's own 0.6 pF of gate-source capacitance. The sinks are now 135/2 (half the area), the folding node sits 40 mV higher (0.17 to 0.20 V), the cascodes are 80/0.75 and the pair 360 um a side. The delay is now 0.5 to 0.9 ns at codes 32 and 63 (gm_cell bench), still over the 0.7 ns budget at code 63.

## Common mode rising at high codes
At fast_high_passives the free cell's output common mode rose from -1.7 mV at code 0 to +18 mV at code 63. The cell's tune sink M8 sat with 0.16 V on its drain at the highest codes, near the triode edge, so it took less than the two tune copies returned. M8 is now 108/5 (tune_gen's MN1 and MN2 80/5 with it), which brings code 63 to +12 mV and the highest calibrated code (49) near +4 mV.

## Output resistance short of the budget (open)
The output resistance is 0.9 to 1.6 MOhm a side against the 4 MOhm budget at fast (gm_cell bench). Splitting it with probes in the two output branches gave 20 to 32 MOhm on the PMOS side and 0.64 to 2 MOhm on the NMOS side, falling with the code. The NMOS side is limited by the drain resistance of the short pair devices at the folding node, which the cascode only multiplies by its own gain. The attempts are listed with the pending row.

## Common mode set by a one-finger mirror under mismatch
The first amplifier of the second cut had diode loads, and the top sources were a 10:1 mirror of one 2.5 um finger (ML2). bias_gen's sink replica copied that mirror with one finger too. In 20 mismatch samples at slow the worst node sat -278 to +98 mV from vcm, THD fell to -23.7 dB and the calibrated cutoff spread from 2.26 to 4.33 MHz (calibrate bench, 20 samples at slow). A split of a free cell's common mode by device group at fast (scratch, 12 seeds) put 104 mV of sigma on bias_gen's one-finger copy, 70 mV on ML1/ML2 and 47 mV on the followers and pair: with a loop gain bounded by the phase margin, the loop could not absorb the current error of a one-finger mirror. The amplifier now has a high-impedance output with a lag network, and a resistor (RL) to a reference line vbpt sets its DC gain, so current errors are divided by a much higher DC gain and only the input offsets remain. The same split gave 19 mV of sigma, and the cutoff in 20 samples at slow spread 3.57 to 4.24 MHz (one sample out).

## IP latched with its top sources off
With RL tied to bias_gen's own replica diode, the seven cells' pt nodes pulled that node up at power-up, which cut the replica's top copy and with it vbn. The calibrate transient ended at code 63 with 1 mW at tt. vbpt now has its own diode (MQX, fed by copies of half the amplifier), apart from the replica's node ptr.

## Amplifier tail without headroom at slow
With 8/2 followers and a 2.5/4 pair, both needing about 0.75 V of gate-source voltage below a sense node 50 mV under vdd, the tail had 17 mV across it at slow and carried 2 uA instead of 6.25. The top sources carried a third of their current and the slow corner calibrated to code 63. The follower (16/1) and pair (20/1) are now wide and short, and a resistor between the two halves' sources (RDEG) keeps the pair's transconductance low. The tail now has 130 mV at slow.

## Node common mode set by the amplifier's offsets under mismatch (open, in part)
In the 20 mismatch samples at slow the filter nodes sit up to 120 mV from vcm. We took the operating point at each sample's calibrated code (scratch .op runs from the calibrate bench's small-signal decks, circuit of commit ae0ba71) and got a sigma of 30, 34 and 37 mV at N1, N2 and N3. Switching the mismatch off group by group in the worst sample (10) left 40 mV at N3 from the load mirror ML1/ML2 alone and 51 mV on every node from bias_gen, 20 mV of it from the vbpt diode MQX. The pair, the followers, the top sources and the triode stacks gave 2 to 8 mV each.

The cause is where the gain sits. The triode stacks drop only 60 to 110 mV, because at slow the follower and the pair need about 1.45 V of gate-source voltage below the sense node. The sense therefore turns a node shift into only 0.15 to 0.17 of itself at cm, and every offset after it counts six times at the node. ML's offset counts four times more again, since its transconductance (91 uS at tt) is set against the degenerated pair's 21 uS. An error on vbpt reaches the node divided by the gain from node to pt, which RL sets to about 0.24.

Two repairs were tried and reverted. A longer RL (0.35/180) brought the sigma to 16, 22 and 28 mV, but the replica's common mode at the end of the first window reached -30 mV at tt, -72 mV at slow and -135 mV at fast_high_passives (calibrate bench at the four corners, scratch run), because its higher DC gain winds pt up during the preload. With ML at 20/4 as well the sigma fell to 14, 17 and 20 mV, but pd then sits 0.13 V below pt and the mirror's drain mismatch put +8 mV of systematic common mode on every node at tt. RL at 0.35/600 left N3 at 26 mV, which is the floor that the amplifier's input offsets set over the sense gain. A sense with its gain ahead of those offsets is needed.

The repair kept is a deeper sense. MC3 and bias_gen's MNR, 4/8 at first, are now 6/8, so the stacks carry one and a half times bias_gen's tracked sense current and drop 94 mV at slow, 186 mV at tt and 288 mV at fast (gm_cell bench). A scratch sweep of one stack at slow showed it saturating near 0.2 V, and the nearer the drop comes to that, the more of a node shift reaches cm. The gm_cell bench now gives 5.2 mV of node shift per uA of imbalance at fast, where the cell's notes gave 10 before. In the calibrate bench the worst node now sits -41 to +25 mV from vcm over the 20 samples at slow (sample 10) and -50 to +45 mV at fast (sample 18), against -120 to +52 and -106 to +84 mV before. The worst loop's phase margin at the four corners went from 62.4 to 56.7 degrees (cmfb bench), and THD at fast_high_passives from -41.0 to -40.2 dB (calibrate bench), because the deeper sense is less linear.

Three further steps were tried in scratch .op runs, on the decks of the old circuit's 20 slow samples with netlist variants; none was kept:
- Twice the sense current (MC3 and MNR 8/8) saturated a stack in some samples, so cm fell to vss and N2 latched at 1.3 V.
- Driving bias_gen's sink replica from vbpt, so that an error on vbpt moves the replica and the cells together, brought the sigma with the 6/8 sense from 12, 12 and 15 mV to 8, 10 and 12 mV at N1, N2 and N3. Solved without a seed, though, the .op fell into the latch of "IP latched with its top sources off" above, and it needs a start-up path first.
- Source resistors in the load mirror (about 16 kOhm) moved the sigma by up to 5 mV, in both directions.

The rows still missed (out_cm_mismatch, thd_mismatch) stay listed. The next step is a start-up path for a replica on vbpt.

## Calibrated cutoff spread at slow (open)
Over the 20 samples at slow the calibrated cutoff has a sigma of 3.3% and reaches 3.729 MHz in sample 13, 0.2% inside the window (calibrate bench, circuit with the 6/8 sense). At fast the sigma is 1.6%. The replica_mismatch bench gives only 0.75% for the replica's gm against the filter cells' mean, so most of the spread comes from elsewhere. Scratch calibrate runs of sample 13, with the mismatch of every other device switched off (mult=1e12), gave the same code with mismatch in cal_ladder alone or in the integrator and comparator alone. With mismatch in the gm cells alone it fell to code 33 and 3.653 MHz. Of the cells' device groups only the switch stacks and the current sources moved the uncalibrated cutoff, by -3.5% and -2.8%. With those two groups in one cell at a time (renamed copies of gm_cell), the three gyrator cells xg12, xg21 and xg23 moved it by -1.4%, -1.9% and -2.1%, xg32 by -0.6%, and xgin, xgrs and the replica by less than 0.2%. With the 0.7% per-cell spread of gm that replica_mismatch implies, one cell's gm would hardly move the cutoff that far, so the gyrator cells' mismatch seems to act through more than their gm at 10 kHz, for example their output conductance or their phase at the cutoff. This is not traced further yet.


# Replica power-down

Failures met while parking the replica after done and adding the calibrate bench's figures for it.

## Long port list cut by the netlist mend
replica_park has 22 ports, and xschem wraps the commented .subckt line of so long a list onto a commented continuation line. The Makefile uncommented only the first line, so the subcircuit lost its last seven ports and the cmfb bench stopped with "Too many parameters for subcircuit type replica_park" (tt). The mend now uncomments the continuation lines of the .subckt as well.

## In-place gm from the input drive alone
The first in-place gm took each cell's output current over its differential input voltage in the small-signal deck's .ac at 10 kHz, driven from the filter's input only. At tt it gave 135.0 to 135.7 uS for G_in, G_rs, G_21 and G_23, but 188.4 - j61.7 uS for G_12 and 82.3 + j61.7 uS for G_32, or +39% and -39% against the mean (calibrate bench at tt, replica parked). At 10 kHz N2 carries only 0.5% of the input, because N3 is held at DC by G_32 against nothing but output conductance, so for the two cells whose input is N2 the output admittance term outweighs gm. The bench now runs a second .ac point with a differential current into N3 and the input off, and solves each cell's gm and output admittance from the two. G_rs drives its own input and shows only their sum, so the mean output admittance of the other five (about 0.39 uS, 0.3% of gm) is taken off it. All six then lie within 0.07% of their mean at the four corners without mismatch.

# Cell matching and tune settling

Failures met while bringing each cell's gm closer to the others' and making the tune lines settle within the search's trials. All figures are from the schematic. The before and after figures of the replica_mismatch (20 samples at slow), gm_cell, tune_settle and calibrate benches come from `signoff sim` runs of the circuit before and after the changes; the others come from scratch runs of copies of those decks on netlist variants, and from a scratch sensitivity run: one cell with bias_gen and tune_gen at slow and code 32, where each device's threshold or sheet resistance was moved in turn, gm read at 10 kHz and scaled by the kit's mismatch sigma for the device's area.

## Where the per-cell spread came from (open)
Before the changes, one cell's gm spread 0.60% about the six cells' mean (mean of the 20 samples, cell_sigma_pct), with the switch stacks at 0.53%, the tune copies at 0.30%, the injection and tail sources at 0.28% and the strings at 0.21%. The sensitivity run gave 0.72% and split it by device: the tune diode stack MD 0.41%, the tail M5 0.33% (four quarters), the R8 sink M8 0.32%, the fifth switch MS5 0.28%, R8 0.10% and the contact heads of RP1 and RN1 0.08% each. MD sets the drive of all five switches at once, and the tail less the R8 current sets the stagger, so both move every switch. MS5 is the switch that is partly on at the slow corner's codes and shunts most of the string, so MS1 to MS3 hardly count. With the changes the spread is 0.49% (sensitivity run 0.51%): M8 0.31%, M5 0.23%, MS5 0.22%, MD 0.16% and the strings 0.16%.

## Switch area leads the phase at the low codes
Four times the area on every switch stack (eight 162/0.15 devices) took the cell delay at slow and code 0 from -0.74 to -2.73 ns, and on MS5 alone to -1.76 ns (-1.25 ns with its junctions left out). Even at code 0 the switches conduct (MS1's stack 95 uS, MS5's 6 uS at slow), so their channel capacitance hangs on the taps, and a femtofarad at t5 costs about 4 ps of delay, fifty times one at t1. MD loads only G, so the area went there, and MS5 got 1.56 times its area, which the even finger count of M3 and M4 and the smaller tune copies pay for at the pair sources. Widening every string segment to 5.73 um took the delay at slow and code 0 to -0.84 ns, so only RP1 and RN1 are wide.

## Tune diode stack too long or too wide
A stack of sixteen 324/0.15 devices, in a candidate that also had the tail at 250/4, took tune_settle at tt from 0.03% to 0.18%. The tail does not load the tune lines, so the long stack, whose inner nodes charge slowly at the lowest codes, is the likely cause, and MD has ten 202/0.15. Eight 324/0.15 devices (twice the switches' W/L) lowered V_GB, and gm at code 32 fell by 18% at slow.

## Tail at four times the area
In a candidate with M5 at 250/4 (4.6 times the area) the gate capacitance on vbp more than doubled. At slow vbp settled after about 6 us instead of 3 us, the replica's output common mode sat 62 mV low in the first window, the first bit was wrong, and the calibration ended at code 31 and 3.778 MHz (calibrate bench at slow). The tail has 2.1 times its area (162/2.8), which adds about 30 pF to vbp, and bias_settle_mv stays at 0.22 mV at slow. A tail a quarter smaller, for less stagger, put the worst code step at slow at 3.1%.

## Tune lines far from settled
Before the changes, tune_settle read 7.9, 8.2, 7.4 and 9.5% at tt, slow, fast and fast_high_passives, worst in the window after the step from code 32 to 16. vtp carried the gates of fourteen 108/4 copies and settled with a time constant of about 230 ns at 8 uA, and vtn, fed from it, followed more slowly still. Copies of a quarter of the area (54/2) brought tt to 1.8%. The copies are now 27/1, which their small share of the gm spread allows, and MN1 takes 2.5 I_tune, so the bench reads 0.05 to 0.14%. A tune DAC with twice the unit current settled to 0.06%, but every bench feeds tune_gen with 4 uA + code·0.25 uA, so the DAC's law stays. MN1 at 2 I_tune missed at fast_high_passives (0.26%). M8 at twice the area needs MN1 at 5 I_tune (0.12% at tt), about 0.05 mW at tt.

## Power at the limit
MN1 at 4 I_tune with M8 at 132/6.1 took the power at tt to 4.028 mW (calibrate bench), over the specification's 4 mW, so MN1 runs at 2.5 I_tune and the tune monitor in tune_gen at a quarter of I_tune; the power at tt is 3.991 mW. Paying with a smaller vbp diode current (MR2 22.5/2, MP1 180/2) moved the other vbp mirrors and took the cell delay at slow to 0.78 ns, so it was reverted.

# Top current and saturation margins

Failures met while setting the top current by the bias replica and bringing every device of the signal path, the CMFB amplifier and the bias replicas to 100 mV of saturation margin at slow. Figures come from the gm_cell, cmfb and calibrate benches unless a scratch run is named.

## Top current short of its ratio
The top sources carried 48.8, 52.4 and 54.9 uA a side at slow, tt and fast against the 62.5 uA of the cell's notes (scratch .op of the gm_cell bench circuit at code 32, commit d365692). The replica's top copy MQT took its gate from the one-finger diode MQL, which ran at its own gate-source voltage (1.06 V at tt) while the top sources sit only 90 mV above saturation (0.25 V). The copy carried 0.86 of its share at every corner. The diode's current, from MQN on the amplifier tail's replica node, fell a further 4% at slow, where that node was 0.12 V. The diodes MQL and MQX are now top-source halves under cascode halves (MQLC, MQXC), and MQA's gate is on vbnc. The top current is 62.9, 65.2 and 67.2 uA at slow, tt and fast (gm_cell bench, top_current_ua). The spread that is left comes from the vbp current, which MR2 gives 2.3% low at slow and 2.0% high at fast because its drain sits on vbp.

## Headroom of the CMFB amplifier at slow
To lift the amplifier's tail node at slow we first widened the followers and the pair three times (48/1 and 60/1). The tails reached 105 mV of margin, but the worst CMFB phase margin fell to 40 degrees at fast and 5 degrees at slow (cmfb bench, scratch netlists). Widening only the pair (60/0.5) cost 10 degrees at slow, only the followers (48/0.5) 8 degrees. The kept fix gets most of the voltage from the tails: 20/4 units of vbt, four of them in each tail, with followers of 40/0.5 and the pair at 20/0.5. The tails now have 105 mV at slow and the worst phase margin is 54.6 degrees at tt and 57.7 at fast.

## Top sources squeezed by the PMOS cascodes
With the higher current the top sources kept only 72 mV of margin at slow. Cascodes at 0.35 um gave them 109 mV but halved the PMOS side's output resistance (9.8 to 5 MOhm at fast), and cascodes at 0.75 and 1 um left the top sources 47 and -3 mV at fast (gm_cell bench, scratch netlists). The cascodes stay at 0.5 um with their wells on their own sources, which gives the top sources 124 mV at slow.

## Folding node between the sinks and the output trough
Raising vbnc (MN1 1.6/2) for the sinks' 100 mV at slow took THD at fast from -43.7 to -38.1 dB, and narrower sinks with a higher folding node to -36 dB (held-code transients of the calibrate bench's small-signal deck at code 24). The NMOS cascodes leave saturation at the 0.3 V trough, and with a 2/2 diode the folding node rises 30 mV from slow to fast. Stacks of four short diodes behaved like a long one. A single short narrow MN1 (0.64/0.35) holds the folding node at 0.186 to 0.188 V at the four corners.

## Noise and delay of the sinks
Sinks of 200/2 gave 289.5 uVrms at fast. At 200/2.5 they gave 280 uVrms and -42.7 dB at fast_high_passives, but 1.17 ns of cell delay at fast. Sinks of 135/2 gave 289 uVrms and 0.93 ns (noise from scratch .noise runs at code 24, delay from the gm_cell bench). The kept sinks are 135/2.5, with 279.2 uVrms at fast (calibrate bench). The cost is cell delay: 1.02 ns at fast against 0.88 before (gm_cell bench), because the sinks sit closer to triode at fast, where their drain capacitance grows. Output resistance fell from 0.91 to 0.84 MOhm at fast, since the cascodes carry more current (open).

## Reference from the ibias diode
MQN and MQZ as L = 2 mirrors of MR1 on ibias, to skip the vbp mirror, spread 5.86 to 6.09 uA from slow to fast, no flatter than the vbt route, with four times the mismatch of the 27-unit devices (scratch .op). Not kept.

## MSB lost while vbt was still charging
With the CMFB amplifiers' tails and followers at 80/4 and 20/4 and the top-current reference on MQN and MQZ (540/4 each), vbt carries about 90 pF of gates, and its 10 uA diode brought it within a few mV only about 5 us after power-up at slow. vbpt, which hangs on it, followed at about 6 us, and the replica's output common mode fell 226 mV during the first window at 6.4 us in slow sample 2. Five of the 20 slow samples (2, 3, 8, 10 and 16) cleared the MSB wrongly, calibrated to code 31 and landed at 3.43 to 3.71 MHz, which missed cutoff_mismatch (calibrate bench, 20 samples at slow, before the change). bias_settle_mv read only -4.5 mV at worst, since vbt and vbpt had nearly arrived and the replica's own loop, which they feed, had not. MP5 and MNT are now three times wider, so vbt runs at 30 uA (+54 uW at tt). Samples 2 and 3 then calibrate to codes 38 and 34 and 3.995 and 4.005 MHz, and the preload residue falls from 0.76% to 0.10% of V_th in sample 2 (calibrate bench, samples 1 to 3 at slow).

# Run time and the spread left at the second cut's margins

Failures met while closing the margins on the schematic and bringing CI back within its 30 minutes. The 20-sample figures come from `signoff sim signoff/powtune.toml calibrate --corner slow,fast,fast_high_passives --samples 20` on the circuit of commit 8055b8d, the timings from runs named with them.

## Sign-off over its 30 minutes
CI on a clean clone of commit dda0ada took 3243 s, 3118 s of it in the specification's rows, most of that in 64 calibrate runs of about 5 minutes each (slow, five runs sharing the machine). The small-signal deck took longer than the transient: every op, .ac and .noise in it solves the operating point again, seven times in all, and each began with ngspice's plain Newton start from the seed, which fails on this deck, before gmin stepping converged. One op took 1740 iterations and 18.3 s of matrix load, and with `noopiter` 1639 iterations and 2.6 s (scratch runs of the tt deck). The deck took 174 s before and 38 s after at tt, with the same records (largest relative difference 3e-10 in the noise spectrum) and the same figures at the four corners. THD is now taken over one period of the tone, which over the four corners gives the two-period figure within 0.01 dB, and the transient ends at 20 us instead of 26 us, 1 us after the THD record (done comes 39.5 cycles after the release in every corner and sample). CI on a clean clone then took 2131 s, still over 30 minutes, with 1998 s in the rows. The transient's largest step was 5 ns, and with the clock's edges as breakpoints the idle stretches ran at about 316 points per us. At 20 ns the transient has 30% fewer points, with the same code, cutoff and noise and THD within 0.002 dB at tt, slow and fast_high_passives (scratch branches with 10 and 20 ns).

## Looser time steps in the calibration transient
ngspice lowers trtol to 1 for a circuit with XSPICE devices, here the search through d_cosim. With `xtrtol=7` the transient at slow took 81 s instead of 114 s, but the search ended one code lower at tt (29 against 30) and at slow (35 against 36), and THD moved by 0.8 and 1.3 dB (calibrate bench at tt and slow, scratch branch). The integrator's end value decides each bit to a fraction of a millivolt, so the step control stays at trtol 1.

## Replica-side residue (open)
Over the 20 samples at slow the calibrated cutoff has 2.04% sigma. Each cell's in-place gm against the six cells' mean, weighted by the ladder's sensitivities (+1.29 for G_rs, -1.36 for G_12 and G_21, +1.25 for G_23, +1.42 for G_32, 0 for G_in), accounts for 1.33%, with a correlation of 0.72, and the rest is 1.42%, or 0.62 codes at the 2.3% code step there (0.72 codes in the second cut). Quantisation is 0.29 codes of it. The parts measured on their own are the replica's gm against the filter cells' mean at code 32 (0.45% sigma, replica_mismatch bench), the preload residue (0.24% sigma at slow, 0.05% at fast), the comparator's offset (0.555 mV sigma, about 0.19% of V_th) and the ladder's ratio (0.13% sigma); in root sum of squares with quantisation they give about 0.87%, so about 1.1% of the 1.42% has no measured cause yet. In the CI run of commit 911bb50, whose transient takes steps of up to 20 ns, sample 17 ended one code higher (37 against 36, 3.948 against 3.861 MHz), so its integrator ended close enough to zero for the step to decide the bit; there the sigma reads 1.84% and the rest 1.10%. The common mode of the filter nodes against the replica's inputs in the windows spreads 20.7 mV sigma (cm_vs_replica_mv), which at the review's 0.015% per mV at code 34 is about 0.3%, and may be larger at the highest codes. The wrong first bits of five samples, the one cause found and removed, came from vbt (MSB lost while vbt was still charging, above). A variant that joins the replica's outputs whenever it does not integrate, to take the preload residue off the ladder, was begun on a scratch branch on the circuit before the vbt change and was not finished or measured; it was set aside once the vbt change took the preload residue of sample 2 from 0.76% to 0.10%.

## THD at fast_high_passives under mismatch (open)
THD at fast_high_passives is -43.3 dB at code 52 without mismatch, and three of the 20 samples there miss -40 dB: sample 11 at -39.48 dB, sample 20 at -39.78 dB and sample 10 at -39.86 dB. At slow the worst of the 20 is -42.08 dB and at fast -41.50 dB, and the top current keeps 11.4 uA above the peak at worst (slow, sample 17) and 18.9 uA at fast_high_passives, so no cascode runs out of current. The samples scatter with their node common mode and differential offset (sample 11: node common mode -16 mV, output offset -6.6 mV; sample 5: +34 mV and -1.7 mV, -44.7 dB), which is the spread of out_cm_mismatch. At the highest codes the cells carry the largest signal current for the same swing, since the high passives ask for the most gm, so the distortion is largest there for the same tail current. The top current set as a ratio (62.9 to 67.2 uA a side) took the nominal figure there from -40.9 to -43.3 dB and met slow and fast.

## CI still over 30 minutes (open)
With the 20 ns step, CI on a clean clone of commit 911bb50 took 2188 s, 2067 s of them in the specification's rows and 107 s in the planted faults, against 2131 s before it: the step took a third of the transient's points away, but mostly in stretches where each point solved in few iterations, and the calibrate runs of CI spanned 30.6 minutes (15:50 to 16:21 on the run's clock, with cmfb and tune_settle among them). One calibrate run takes 176 s on one thread alone at tt (`signoff sim signoff/powtune.toml calibrate --corner tt --samples 0 -j 1`), and 165 to 200 s with eight runs at once, so the 64 runs that the rows ask for fill the 8 cores for about 25 minutes before the other benches. What is left to try: the small-signal deck's second single-point .ac and the op of the next code, the replica_mismatch bench's ten group decks in every sample (about 4 minutes of CI, for reported rows), and the transient's cost per point in the search. CI on a clean clone of commit bd457b8, whose transient is 24.5 us long for the 35-cycle wait, took 4406 s (4213 s in the rows, 171 s in the faults), with 68 calibrate runs. One calibrate run then took 252 s alone at tt, 173 s of it in the transient and 78 s in the unchanged small-signal deck, which had taken 38 s at tt when last timed, so the machine ran that deck at half the speed of then.

## C_eff above its row at the slow crossings with low passives (open)
The integrator's C_eff lies 0.66% above the MIM of C_int at slow_low_passives_cold and 0.73% at slow_low_passives_hot, over the own row integrator_ceff's 0.5%, while the locked corners give -0.26 to 0.30% (integrator bench, crossing runs of commit ec28221). With low passives the MIM is smallest (14.80 pF), so the same parasitic P a side (206 fF) is a larger part of it, and at slow the plates are flipped further from -V_th/2. It stays inside the plan's 1% for node parasitics and 2P, and the row judges only the locked corners.

# Start-up with rst_n released as the supplies arrive

## MSB lost inside the power-up upset
The calibrate bench held rst_n low until 2.125 us, 1.125 us after its 1 us supply ramp, so its first window opened at 6.4 us, just after the start-up upset ended, and no bench released rst_n as the supplies became valid, as the README allows. Released as they arrive, with the search's wait at 13 cycles, the first window opened 4.3 us after the supplies arrived. With a 20 ns ramp, slow calibrated to code 31 and 3.557 MHz (36 and 3.990 MHz from a settled start), while tt, fast and fast_high_passives kept their codes. With the 1 us ramp, 7 of the 20 samples at slow cleared the MSB and ended at code 31, from 3.378 MHz (sample 11) to 3.713 MHz (sample 3), against 3.72 MHz (samples 1, 2, 3, 8, 10, 11 and 16; calibrate bench, these runs with the wait at 13). bias_settle_mv passed everywhere but the 20 ns slow run (5.13 mV), since the bias lines had nearly arrived when the loops that they feed had not.

Cause: the bias chain comes up in sequence. At slow with the 20 ns ramp vbp comes down from vdd to within 20 mV of its level at 3.8 us, vbpt leaves vdd only at 3.1 us, and vbn and vbt arrive at about 4.3 us. The common-mode loops of the replica and the filter then pass through an upset in which vcm falls to 0.21 V (at 4.0 us) and the filter nodes to 0.05 V, and vcm and the replica's common mode come within 5 mV of their settled levels only at 5.8 us. The 13-cycle wait put the first window inside it.

Fix: the search waits 35 cycles instead of 13, so the first window opens 9.8 us after a release at the supplies' arrival, and done comes 61.25 cycles after the release (39.25 before). A faster start-up of the bias chain was not taken, since any device added ahead of the filter draws every mismatch sample again. The last moment that a bias line, vcm or the replica's common mode is 5 mV away now lies 4.04 us before the first window with the 20 ns ramp at slow (the least of the four corners) and 4.36 us before it in the worst of the 20 samples at slow (sample 10), with every code as from a settled start: slow 36, and 3.871 (sample 10) to 4.174 MHz (sample 15) over the samples (calibrate bench, these runs with the wait at 35). The bench now releases rst_n at the ramp's end, with the clock's edges a quarter period after each multiple of the period so that the release falls clear of an edge, and the own rows startup_margin (at least 2 us, at the corners, over the 20 samples at slow and with the 20 ns ramp), startup_cutoff and startup_cutoff_mismatch hold it.

## Repeated times in a transient record
In the CI run of commit b236312, fast_high_passives sample 20 gave no figures after done: at a clock edge at 15.8125 us ngspice had taken steps of about 1e-16 s, which wrdata's eleven digits print as the same time, and the measures refuse a time that does not increase. The calibrate bench now reads its transient records keeping the last of the rows that print one time (their values differ in the tenth digit). Read from that run's records, the sample gives code 49, -39.78 dB of THD and 3.965 MHz.
