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
The calibrate bench first released rst_n exactly on a rising clock edge, so the synchroniser could take it one cycle early or late. Release is now a quarter period later (2.125 us).
