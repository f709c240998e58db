"""The calibrate bench: the whole IP calibrating itself, then .op, .ac and .noise at the found code."""

import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from powtune.measure import (MeasureError, average, cutoff_hz, group_delay_variation_s, integrated_noise,
                             minimum, read_record, read_table, thd_db, transconductance, worst)

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LEVELS = ["spice/filter.spice", "spice/cal.spice", "spice/logic_io.spice", "spice/powtune.spice"]
COSIM = ROOT / "build/sar_cal_cosim.so"

PERIOD = 250e-9
# The clock's rising edges lie a quarter period after each multiple of the period, so that a
# release at a round time such as 20 ns or 1 us falls 40 ns or more from an edge and the
# synchroniser takes it at a defined edge.
CLOCK_DELAY = PERIOD / 4
EDGE_CLEARANCE = 10e-9
# vdd, vref and ibias rise from zero over the ramp, 1 us unless a row sets the parameter ramp,
# and rst_n is released as they arrive, the earliest release that the README allows.
RAMP = 1e-6
SIGNAL_HZ = 200e3
# One period of the test tone is a whole record of the filter's periodic steady state: over
# the four corners it gives the THD of two periods within 0.01 dB, starting 1 us after done as
# well as 2 us, and it leaves 5 us of the transient out.
THD_PERIODS = 1
# THD and power are taken from SETTLING after done, and the THD record must end by STOP.
# Done comes 61.25 cycles after a release at 1 us, at 16.3 us, which leaves 1.2 us of slack;
# a later done fails the bench.
SETTLING = 2e-6
STOP = 24.5e-6
# Largest time step of the calibration transient. The clock's edges are breakpoints and the
# truncation error sets the step elsewhere; 20 ns gives the same code, cutoff and noise and
# THD within 0.002 dB against 5 ns at tt, slow and fast_high_passives with 30% fewer points.
MAX_STEP = 20e-9
DELAY_BAND_HZ = 3e6
ADC_COMMON_MODE = 0.45
# The two decks agree on vcm to a few uV when both park the replica, while a replica left on
# the preload taps moves vcm by about 5 mV at tt and slow, so 0.5 mV tells the two apart with
# a factor of ten or more on either side.
VCM_AGREEMENT_MV = 0.5
START_CODE = 32
# A bias line or common mode counts as settled within 5 mV of its level before the first window
SETTLED_MV = 5
PLATES = ("xip.xcal.xintegrator.top", "xip.xcal.xintegrator.bot")
# vbs and cmr are left out: every cell's sense and bias_gen's reference move together on them,
# so their kicks at each window cancel in the common-mode loops.
BIAS_LINES = ("xip.vbn", "xip.vbt", "xip.vbpt", "xip.vbp")
BIAS_PROBES = " ".join(f"v({line})" for line in BIAS_LINES)
COMMON_MODES = [("xip.xcal.ginp", "xip.xcal.ginn"), ("xip.n1p", "xip.n1n"), ("xip.n2p", "xip.n2n"), ("outp", "outn")]
COMMON_MODE_PROBES = " ".join(f"(v({positive})+v({negative}))/2" for positive, negative in COMMON_MODES)

# The small-signal deck also holds other codes than the one the transient ends on, so the
# buffered code lines and the tune DAC are left out of its nodesets. Held at another code's
# levels they stop Newton, or leave a switch node of the DAC at a wrong but tolerated voltage.
CODE_NODES = re.compile(r"xip\.(d[0-5](_b)?|xdac\..*)")

# The six filter cells: their 0 V output probes, and the differential node (with its sign)
# at their input and at their output. "source" is the filter's input.
FILTER_CELLS = {
    "gin": (("source", 1), ("n1", 1)),
    "grs": (("n1", -1), ("n1", 1)),
    "g12": (("n2", -1), ("n1", 1)),
    "g21": (("n1", 1), ("n2", 1)),
    "g23": (("n3", -1), ("n2", 1)),
    "g32": (("n2", 1), ("n3", 1)),
}
CELL_NODES = {"source": ("inp", "inn"), "n1": ("xip.n1p", "xip.n1n"), "n2": ("xip.n2p", "xip.n2n"), "n3": ("outp", "outn")}
GM_HZ = 10e3

# Drain currents of the NMOS output cascodes, M11A and M11B on one side and M12A and M12B on
# the other, whose least value is the top current left over on the starved side
CASCODES = [(cell, side) for cell in FILTER_CELLS for side in ("m11", "m12")]


def cascode_current(cell, side):
    devices = [f"@m.xip.xfilter.x{cell}.x{side}{half}.msky130_fd_pr__nfet_01v8[id]" for half in "ab"]
    return "+".join(devices)


OP_NODES = {
    "vcm": "xip.vcm",
    "n1p": "xip.n1p", "n1n": "xip.n1n", "n2p": "xip.n2p", "n2n": "xip.n2n", "n3p": "outp", "n3n": "outn",
}

PORTS = "inp inn outp outn vref ibias vtune code0 code1 code2 code3 code4 code5 run drive flip hold latch park cmp vdd 0"
PHASES = ["run", "drive", "flip", "hold", "latch", "park"]
CONTROLS = [f"code{bit}" for bit in range(6)] + PHASES
LOGIC = ["done", *CONTROLS, "vtune"]


class BenchError(RuntimeError):
    pass


def includes(header, netlist):
    # Quoted, since the run folder's path may hold spaces
    paths = [header, netlist, *(ROOT / level for level in LEVELS), KIT_CELLS]
    return "\n".join(f'.include "{path}"' for path in paths)


def surroundings(vdd, ramp=None):
    """The world around the IP: supply, bandgap reference, bias current, front end and ADC.

    With a ramp the supplies rise from zero over it, else they are constant.
    """
    if ramp:
        supply = f"pwl(0 0 {ramp:g} {vdd})"
        reference = f"pwl(0 0 {ramp:g} 0.9)"
        bias = f"pwl(0 0 {ramp:g} 10u)"
        inputs = (f"sin(0.45 0.15 {SIGNAL_HZ})", f"sin(0.45 -0.15 {SIGNAL_HZ})")
    else:
        supply, reference, bias = f"dc {vdd}", "dc 0.9", "dc 10u"
        inputs = ("dc 0.45 ac 0.5", "dc 0.45 ac 0.5 180")
    return f"""
* Supply, bandgap reference and bias current
vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.2
vreference vref_source 0 {reference}
rreference vref_source vref 100
isource vdd ibias {bias}
rsource vdd ibias 100meg

* Front end, 100 ohm a side
vinp inp_source 0 {inputs[0]}
vinn inn_source 0 {inputs[1]}
rinp inp_source inp 100
rinn inn_source inn 100

* ADC sampling load
cadcp outp 0 0.5p
cadcn outn 0 0.5p

xip {PORTS} powtune
"""


def transient_deck(header, netlist, vdd, duty, ramp):
    """The calibration transient, with rst_n released as the supplies arrive at the ramp's end."""
    # The wrapper's output vector: the code, done, then the phases
    bridges = " ".join(CONTROLS[:6] + ["done"] + PHASES)
    outputs = " ".join(f"d_{name}" for name in bridges.split())
    cascodes = "\n".join(f"let top_{cell}_{side} = {cascode_current(cell, side)}" for cell, side in CASCODES)
    return f"""* Powtune calibration transient
{includes(header, netlist)}
{surroundings(vdd, ramp)}
* Bench clock: 4 MHz, 1 ns edges through 50 ohm, received by a kit buffer
vclock clock_source 0 pulse(0 {vdd} {CLOCK_DELAY:g} 1n 1n {duty * PERIOD - 1e-9} {PERIOD})
rclock clock_source clk 50
xclock clk 0 0 vdd vdd clock_in sky130_fd_sc_hd__buf_2

* Reset held low while the supplies rise, and released as they arrive
vreset reset_source 0 pwl(0 0 {ramp:g} 0 {ramp + 2e-9:g} {vdd})
rreset reset_source rst_n 1k
voverride override 0 0

* Search logic through d_cosim
aclock_in [clock_in rst_n cmp override override override override override override override] [d_clk d_rst d_cmp d_ovr d_o0 d_o1 d_o2 d_o3 d_o4 d_o5] to_logic
acosim [d_clk d_rst d_cmp d_ovr d_o0 d_o1 d_o2 d_o3 d_o4 d_o5] [{outputs}] sar_cal
afrom_logic [{outputs}] [{bridges}] from_logic
.model to_logic adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model sar_cal d_cosim(simulation="{COSIM}" delay=10p)
.option klu

.control
save {" ".join(f"{cascode_current(cell, side).replace('+', ' ')}" for cell, side in CASCODES)}
save v(outp) v(outn) {" ".join(f"v({name})" for name in LOGIC)} v(xip.vthp) v(xip.vthn) v(vdd_source) i(vsupply) {BIAS_PROBES} v({PLATES[0]}) v({PLATES[1]}) v(xip.gop) v(xip.gon) v(xip.vcm) v(xip.xcal.ginp) v(xip.xcal.ginn) v(xip.n1p) v(xip.n1n) v(xip.n2p) v(xip.n2n)
* Node voltages half a signal period before the end and at the end, for the small-signal
* deck's seed. The stop falls on a clock edge, a breakpoint already, so it adds no time point.
* ngspice reports the pause as too many iterations without convergence, which it is not.
stop when time > {STOP - 0.5 / SIGNAL_HZ:g}
tran 0.5n {STOP} 0 {MAX_STEP:g}
* wrnodev lowercases the path it is given, so every record goes by its bare name into the
* run folder, where ngspice is started.
wrnodev half.ic
delete all
resume
wrnodev final.ic
wrdata output.txt v(outp)-v(outn)
wrdata supply.txt v(vdd_source)*(-i(vsupply))
wrdata logic.txt {" ".join(f"v({name})" for name in LOGIC)}
wrdata bias.txt {BIAS_PROBES}
wrdata plates.txt v({PLATES[0]})-v({PLATES[1]}) v(xip.vthp)-v(xip.vthn)
wrdata replica.txt (v(xip.gop)+v(xip.gon))/2-v(xip.vcm)
wrdata common_mode.txt {COMMON_MODE_PROBES}
wrdata vcm.txt v(xip.vcm)
{cascodes}
wrdata cascodes.txt {" ".join(f"top_{cell}_{side}" for cell, side in CASCODES)}
quit
.endc
.end
"""


def in_place_gm(record):
    """Control lines of one .ac point that write each filter cell's output current and the node voltages."""
    currents = [f"let cell_{cell} = (i(v.xip.xfilter.vprobe_{cell}_p)-i(v.xip.xfilter.vprobe_{cell}_n))/2" for cell in FILTER_CELLS]
    nodes = [f"let node_{name} = v({positive})-v({negative})" for name, (positive, negative) in CELL_NODES.items()]
    names = [f"cell_{cell}" for cell in FILTER_CELLS] + [f"node_{name}" for name in CELL_NODES]
    return "\n".join([f"ac lin 1 {GM_HZ:g} {GM_HZ:g}", *currents, *nodes, f"wrdata {record} {' '.join(names)}"])


def small_signal_deck(header, netlist, vdd, code, phases):
    """The deck at a held code, with every phase of the search held at its level in `phases` (0 or 1)."""
    def holding(value):
        bits = [(value >> bit) & 1 for bit in range(6)]
        return "\n".join(f"vhold_code{bit} code{bit} 0 dc {level * vdd}" for bit, level in enumerate(bits))

    def alter(value):
        return "\n".join(f"alter vhold_code{bit} dc={((value >> bit) & 1) * vdd}" for bit in range(6))

    neighbour = code + 1 if code < 63 else code - 1
    operating_point = "\n".join(f"let op_{name} = v({node})\necho \"op_{name} $&op_{name}\"" for name, node in OP_NODES.items())
    return f"""* Powtune small-signal deck at a held code
{includes(header, netlist)}
{surroundings(vdd)}
* The code and the phases held into the same buffers at their levels after done, so that
* the replica is parked here as in the transient
{holding(code)}
{chr(10).join(f"vhold_{name} {name} 0 dc {phases[name] * vdd}" for name in PHASES)}

* Differential current into N3, off but for the second in-place gm run
iinjectp 0 outp dc 0 ac 0
iinjectn outn 0 dc 0 ac 0

* Operating point seeded from the end of the calibration transient. Newton stops anywhere
* within reltol of the seed, and at the default 1e-3 that visibly moves the cutoff and group
* delay of a mismatch sample against the gmin-stepped solution, so the deck solves to 1e-4.
* Every op, ac and noise below solves the operating point again, and the plain Newton start
* fails on this deck each time before gmin stepping converges; noopiter goes to gmin stepping
* at once, which gives the same solution (the records agree to 3e-10) in a fifth of the time.
.include seed.spice
.option klu reltol=1e-4 noopiter

.control
op
let vtune_found = v(vtune)
echo "vtune_found_op $&vtune_found"
{operating_point}
ac dec 50 10k 100meg
wrdata ac_found.txt v(outp)-v(outn)
* ngspice's noise analysis does not run on KLU
option sparse
noise v(outp,outn) vinp dec 50 1k 5meg
option klu
setplot noise1
wrdata noise.txt onoise_spectrum
setplot op1

* In-place gm of the filter cells, driven from the input, then from a current into N3
{in_place_gm("cells_driven.txt")}
alter vinp acmag=0
alter vinn acmag=0
alter iinjectp acmag=1u
alter iinjectn acmag=1u
{in_place_gm("cells_injected.txt")}
alter iinjectp acmag=0
alter iinjectn acmag=0
alter vinp acmag=0.5
alter vinn acmag=0.5
{alter(neighbour)}
op
let vtune_next = v(vtune)
echo "vtune_next_op $&vtune_next"
{alter(START_CODE)}
ac dec 50 10k 100meg
wrdata ac_start.txt mag(v(outp)-v(outn))
quit
.endc
.end
"""


def node_voltages(path):
    """The node voltages that ngspice's wrnodev wrote, by node."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if not match:
            raise BenchError(f"{path}:{number}: can't read '{line}'")
        try:
            voltages[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line}'") from None
        if not np.isfinite(voltages[match[1]]):
            raise BenchError(f"{path}:{number}: value is not finite")
    return voltages


def seed(records, path):
    """Nodesets of the IP's inner nodes, the mean of the transient's records half a signal period apart.

    The signal and its odd harmonics cancel in the mean, so the seed lies close to the
    operating point and keeps the symmetry of the differential nodes.
    """
    first, second = (node_voltages(record) for record in records)
    if first.keys() != second.keys():
        raise BenchError(f"{records[0]} and {records[1]} hold different nodes")
    nodesets = [f".nodeset v({node})={(first[node] + second[node]) / 2:.6g}" for node in first
                if node.startswith("xip.") and not CODE_NODES.fullmatch(node)]
    if not nodesets:
        raise BenchError(f"{records[0]} holds no node of the IP")
    path.write_text("\n".join(nodesets) + "\n")


def clock_duty():
    """The clock's duty cycle, 0.5 unless a crossing run sets the parameter duty (--at duty=0.45)."""
    text = os.environ.get("SIGNOFF_DUTY", "0.5")
    try:
        duty = float(text)
    except ValueError:
        raise BenchError(f"duty {text!r} is not a number") from None
    if not 0.3 <= duty <= 0.7:
        raise BenchError(f"duty {duty:g} is outside 0.3 to 0.7")
    return duty


def supply_ramp():
    """The supplies' rise time in seconds, RAMP unless a row sets the parameter ramp (at = {ramp = "20n"})."""
    text = os.environ.get("SIGNOFF_RAMP")
    if text is None:
        return RAMP
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)\s*(n|u)?s?\s*", text, re.I)
    if not match:
        raise BenchError(f"ramp {text!r} is not a time such as 20n or 1u")
    ramp = float(match[1]) * {None: 1, "n": 1e-9, "u": 1e-6}[match[2] and match[2].lower()]
    if not 10e-9 <= ramp <= 2e-6:
        raise BenchError(f"ramp {ramp:g} s is outside 10 ns to 2 us")
    # rst_n is released at the ramp's end, which must stay clear of the clock's rising edges
    offset = (ramp - CLOCK_DELAY) % PERIOD
    if min(offset, PERIOD - offset) < EDGE_CLEARANCE:
        raise BenchError(f"a release at {ramp:g} s would fall within {EDGE_CLEARANCE:g} s of a rising clock edge")
    return ramp


def simulate(deck, path):
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=path.parent)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def crossings(time, signal, level, rising=True):
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in edges:
        if above[k + 1] == rising:
            found.append(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))
    return found


def echoed(text, name):
    match = re.search(rf"^{name}\s+(\S+)", text, re.M)
    if not match:
        raise BenchError(f"the deck printed no {name}")
    return float(match[1])


def transient_figures(folder, vdd, release, figures, failed):
    """Figures of the calibration transient, and its end state for the small-signal deck.

    The end state holds the code, each phase as 0 or 1, the final vtune and the final vcm,
    which is the mean over the last signal period, or None if its record can't be read.
    """
    # Each record is read once, however many figures use it
    @functools.cache
    def record(name, columns):
        return read_record(folder / name, columns)

    logic = record("logic.txt", 2 * len(LOGIC))
    time = logic[:, 0]
    final = {name: logic[-1, 2 * k + 1] for k, name in enumerate(LOGIC)}
    done = crossings(time, logic[:, 1], vdd / 2)
    code = sum(int(final[f"code{bit}"] > vdd / 2) << bit for bit in range(6))
    figures["code"] = code
    if done:
        figures["cal_cycles"] = (done[0] - release) / PERIOD
    else:
        failed.append("done never rose")
    windows = [t for t in crossings(time, logic[:, 2 * LOGIC.index("run") + 1], vdd / 2) if t > release]
    if not windows:
        failed.append("no integration window was seen")

    def residue():
        plates = record("plates.txt", 4)
        residues = []
        for start in windows:
            plate = np.interp(start, plates[:, 0], plates[:, 1])
            threshold = np.interp(start, plates[:, 2], plates[:, 3])
            residues.append(100 * (plate + threshold) / threshold)
        figures["preload_residue_pct"] = worst(residues)

    # Bias at the first window against its final value, since a wrong first bit stays
    def bias_settle():
        bias = record("bias.txt", 2 * len(BIAS_LINES))
        columns = range(1, 2 * len(BIAS_LINES), 2)
        figures["bias_settle_mv"] = 1e3 * worst([np.interp(windows[0], bias[:, 0], bias[:, column]) - bias[-1, column]
                                                 for column in columns])

    # Replica output common mode just before each window closes
    def replica_cm():
        replica = record("replica.txt", 2)
        ends = [start + PERIOD - 1e-9 for start in windows]
        figures["replica_cm_mv"] = 1e3 * worst(np.interp(ends, replica[:, 0], replica[:, 1]))

    # Start-up: the last time before the first window at which a bias line, vcm, or the
    # replica's input or output common mode is more than SETTLED_MV from its level in the period
    # before that window, and the time left from then to the window. The filter nodes are left
    # out: their common mode carries the test tone's even part (about 10 mV at slow), and it
    # does not reach the search.
    def startup():
        bias = record("bias.txt", 2 * len(BIAS_LINES))
        levels = record("common_mode.txt", 2 * len(COMMON_MODES))
        reference = record("vcm.txt", 2)
        replica = record("replica.txt", 2)
        series = ([(bias[:, 0], bias[:, column]) for column in range(1, 2 * len(BIAS_LINES), 2)]
                  + [(reference[:, 0], reference[:, 1]), (levels[:, 0], levels[:, 1]), (replica[:, 0], replica[:, 1])])
        first = windows[0]
        latest = 0.0
        for time, level in series:
            settled = average(time, level, first - PERIOD, first)
            away = np.nonzero((time < first) & (np.abs(level - settled) > SETTLED_MV * 1e-3))[0]
            if len(away):
                latest = max(latest, time[away[-1]])
        figures["first_window_us"] = 1e6 * first
        figures["startup_settle_us"] = 1e6 * latest
        figures["startup_margin_us"] = 1e6 * (first - latest)

    if windows:
        attempt("start-up settling", startup, failed)
        attempt("preload residue", residue, failed)
        attempt("bias settling", bias_settle, failed)
        attempt("replica common mode", replica_cm, failed)

    # THD record and power once the calibration has settled
    if done:
        settled = done[0] + SETTLING
        end = settled + THD_PERIODS / SIGNAL_HZ

        def distortion():
            output = record("output.txt", 2)
            figures["thd_db"] = thd_db(output[:, 0], output[:, 1], SIGNAL_HZ, THD_PERIODS, start=settled)

        # Filter nodes carrying the signal at the end, against the replica's inputs in the windows
        def systematic():
            levels = record("common_mode.txt", 2 * len(COMMON_MODES))
            time = levels[:, 0]
            if STOP - 1 / SIGNAL_HZ < settled:
                raise BenchError("the last signal period starts before the filter has settled")
            replica = [average(time, levels[:, 1], start, start + PERIOD) for start in windows]
            nodes = [average(time, levels[:, column], STOP - 1 / SIGNAL_HZ, STOP) for column in (3, 5, 7)]
            figures["cm_vs_replica_mv"] = 1e3 * worst([node - level for node in nodes for level in replica])

        # Top current left above the signal current on the starved side of every filter cell
        def headroom():
            currents = record("cascodes.txt", 2 * len(CASCODES))
            figures["top_current_headroom_ua"] = 1e6 * minimum(currents[:, 0], currents[:, 1::2], settled, end)

        def power():
            supply = record("supply.txt", 2)
            after = supply[:, 0] >= settled
            if np.count_nonzero(after) < 10:
                raise BenchError("too little record after done")
            figures["power_mw"] = 1e3 * trapezoid(supply[after, 1], supply[after, 0]) / (supply[after, 0][-1] - supply[after, 0][0])

        if end > STOP:
            failed.append(f"the THD record from {settled * 1e6:.2f} us would end after the transient at {STOP * 1e6:g} us")
        else:
            attempt("THD", distortion, failed)
            attempt("top current", headroom, failed)
        attempt("power", power, failed)
        if windows:
            attempt("systematic common mode", systematic, failed)

    vcm = None
    try:
        levels = record("vcm.txt", 2)
        vcm = average(levels[:, 0], levels[:, 1], STOP - 1 / SIGNAL_HZ, STOP)
    except MeasureError as error:
        failed.append(f"vcm: {error}")
    phases = {name: int(final[name] > vdd / 2) for name in PHASES}
    return {"code": code, "phases": phases, "vtune": final["vtune"], "vcm": vcm}


def small_signal_figures(folder, text, final, figures, failed):
    """Figures of the small-signal deck, with the end state of the transient for the agreement."""
    def response():
        found = read_table(folder / "ac_found.txt", 3)
        start = read_table(folder / "ac_start.txt", 2)
        gain = found[:, 1] + 1j * found[:, 2]
        figures["fc_mhz"] = cutoff_hz(found[:, 0], gain) / 1e6
        figures["fc_uncal_mhz"] = cutoff_hz(start[:, 0], start[:, 1]) / 1e6
        figures["gd_var_ns"] = 1e9 * group_delay_variation_s(found[:, 0], gain, DELAY_BAND_HZ)

    def noise():
        density = read_table(folder / "noise.txt", 2)
        figures["noise_uvrms"] = 1e6 * integrated_noise(density[:, 0], density[:, 1], 1e3, 4e6)

    # Common modes at the operating point, against the ladder tap
    def common_mode():
        node = {name: echoed(text, f"op_{name}") for name in OP_NODES}
        vcm = node["vcm"]
        levels = [(node[f"n{k}p"] + node[f"n{k}n"]) / 2 for k in (1, 2, 3)]
        figures["out_cm_mv"] = 1e3 * (levels[2] - vcm)
        figures["out_cm_abs_mv"] = 1e3 * (levels[2] - ADC_COMMON_MODE)
        figures["out_offset_mv"] = 1e3 * (node["n3p"] - node["n3n"])
        figures["node_cm_mv"] = 1e3 * worst([level - vcm for level in levels])

    # Each cell's gm against the mean of the six, from the two in-place runs
    def cells():
        runs = [read_table(folder / name, 3 * (len(FILTER_CELLS) + len(CELL_NODES)))
                for name in ("cells_driven.txt", "cells_injected.txt")]
        phasors = [run[0, 1::3] + 1j * run[0, 2::3] for run in runs]
        node = [dict(zip(CELL_NODES, phasor[len(FILTER_CELLS):])) for phasor in phasors]
        current = np.array([phasor[:len(FILTER_CELLS)] for phasor in phasors])
        drive = np.array([[sign * run[into] for (into, sign), _ in FILTER_CELLS.values()] for run in node])
        output = np.array([[sign * run[out] for _, (out, sign) in FILTER_CELLS.values()] for run in node])
        gm = transconductance(current, drive, output)
        for cell, value in zip(FILTER_CELLS, gm):
            figures[f"cell_gm_dev_{cell}_pct"] = 100 * (value / np.mean(gm) - 1)

    # The held levels must give the transient's vtune within a quarter LSB, and its vcm
    def agreement():
        vtune_transient, vcm_transient = final["vtune"], final["vcm"]
        vtune_op, vtune_next = echoed(text, "vtune_found_op"), echoed(text, "vtune_next_op")
        lsb = abs(vtune_next - vtune_op)
        figures["vtune_transient_v"] = vtune_transient
        figures["vtune_op_v"] = vtune_op
        figures["vtune_error_lsb"] = abs(vtune_transient - vtune_op) / lsb if lsb > 0 else float("inf")
        if not figures["vtune_error_lsb"] <= 0.25:
            raise BenchError(f"the decks disagree on vtune by {figures['vtune_error_lsb']:.3g} LSB")
        if vcm_transient is None:
            raise BenchError("the transient's vcm is unknown, so the decks can't be compared on it")
        figures["vcm_error_mv"] = 1e3 * (echoed(text, "op_vcm") - vcm_transient)
        if not abs(figures["vcm_error_mv"]) <= VCM_AGREEMENT_MV:
            raise BenchError(f"the decks disagree on vcm by {figures['vcm_error_mv']:.3g} mV")

    attempt("response", response, failed)
    attempt("noise", noise, failed)
    attempt("common mode", common_mode, failed)
    attempt("in-place gm", cells, failed)
    attempt("agreement", agreement, failed)


def attempt(what, step, failed):
    try:
        step()
    except (BenchError, MeasureError) as error:
        failed.append(f"{what}: {error}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, failed = {}, []

    # Every failure is collected, so that the figures found so far are still printed
    try:
        ramp = supply_ramp()
        simulate(transient_deck(header, netlist, vdd, clock_duty(), ramp), folder / "transient.sp")
        final = transient_figures(folder, vdd, ramp, figures, failed)
        seed([folder / "half.ic", folder / "final.ic"], folder / "seed.spice")
        text = simulate(small_signal_deck(header, netlist, vdd, final["code"], final["phases"]), folder / "small_signal.sp")
        small_signal_figures(folder, text, final, figures, failed)
    except (BenchError, MeasureError) as error:
        failed.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"calibrate: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
