"""The calibrate bench: the whole IP calibrating itself, then .ac and .noise at the found code.

signoff runs this once for each corner and sample, with the models in $SIGNOFF_HEADER and
the leaf cells in $SIGNOFF_NETLIST. It prints 'name = value' lines and exits non-zero when a
simulation fails or when the two decks disagree on vtune by more than a quarter LSB.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from powtune.measure import MeasureError, cutoff_hz, integrated_noise, read_table, thd_db, worst

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LEVELS = ["spice/filter.spice", "spice/cal.spice", "spice/logic_io.spice", "spice/powtune.spice"]
COSIM = ROOT / "build/sar_cal_cosim.so"

PERIOD = 250e-9
RAMP = 1e-6
RELEASE = 2.125e-6
SIGNAL_HZ = 200e3
THD_PERIODS = 2
STOP = 23e-6
START_CODE = 32
PLATES = ("xip.xcal.xintegrator.top", "xip.xcal.xintegrator.bot")

PORTS = "inp inn outp outn vref ibias vtune code0 code1 code2 code3 code4 code5 run drive flip hold latch cmp vdd 0"
CONTROLS = ["code0", "code1", "code2", "code3", "code4", "code5", "run", "drive", "flip", "hold", "latch"]


class BenchError(RuntimeError):
    pass


def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return "\n".join(lines + [f".include {KIT_CELLS}"])


def surroundings(vdd, ramped):
    """The world around the IP: supply, bandgap reference, bias current, front end and ADC."""
    if ramped:
        supply = f"pwl(0 0 {RAMP} {vdd})"
        reference = f"pwl(0 0 {RAMP} 0.9)"
        bias = f"pwl(0 0 {RAMP} 10u)"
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


def transient_deck(header, netlist, vdd, folder):
    bridges = " ".join(CONTROLS)
    return f"""* Powtune calibration transient
{includes(header, netlist)}
{surroundings(vdd, ramped=True)}
* Bench clock: 4 MHz, 1 ns edges through 50 ohm, received by a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {PERIOD / 2 - 1e-9} {PERIOD})
rclock clock_source clk 50
xclock clk 0 0 vdd vdd clock_in sky130_fd_sc_hd__buf_2

* Reset held low through the power-up, then released
vreset reset_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + 2e-9} {vdd})
rreset reset_source rst_n 1k
voverride override 0 0

* Search logic through d_cosim
aclock_in [clock_in rst_n cmp override override override override override override override] [d_clk d_rst d_cmp d_ovr d_o0 d_o1 d_o2 d_o3 d_o4 d_o5] to_logic
acosim [d_clk d_rst d_cmp d_ovr d_o0 d_o1 d_o2 d_o3 d_o4 d_o5] [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_run d_drive d_flip d_hold d_latch] sar_cal
afrom_logic [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_run d_drive d_flip d_hold d_latch] [{bridges.replace('run', 'done run', 1)}] from_logic
.model to_logic adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model sar_cal d_cosim(simulation="{COSIM}" delay=10p)

.control
save v(outp) v(outn) v(done) v(run) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vtune) v(xip.vthp) v(xip.vthn) v(vdd_source) i(vsupply) v(xip.vbn) v(xip.vbpt) v({PLATES[0]}) v({PLATES[1]})
tran 0.5n {STOP} 0 5n
wrdata {folder}/output.txt v(outp)-v(outn)
wrdata {folder}/supply.txt v(vdd_source)*(-i(vsupply))
wrdata {folder}/logic.txt v(done) v(run) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vtune)
wrdata {folder}/bias.txt v(xip.vbn) v(xip.vbpt)
wrdata {folder}/plates.txt v({PLATES[0]})-v({PLATES[1]}) v(xip.vthp)-v(xip.vthn)
quit
.endc
.end
"""


def small_signal_deck(header, netlist, vdd, code, folder):
    def holding(value):
        bits = [(value >> bit) & 1 for bit in range(6)]
        return "\n".join(f"vhold_code{bit} code{bit} 0 dc {level * vdd}" for bit, level in enumerate(bits))

    def alter(value):
        return "\n".join(f"alter vhold_code{bit} dc={((value >> bit) & 1) * vdd}" for bit in range(6))

    neighbour = code + 1 if code < 63 else code - 1
    return f"""* Powtune small-signal deck at a held code
{includes(header, netlist)}
{surroundings(vdd, ramped=False)}
* The code held into the same buffers, the other lines in their safe state
{holding(code)}
vhold_run run 0 0
vhold_drive drive 0 0
vhold_flip flip 0 0
vhold_hold hold 0 0
vhold_latch latch 0 0

.control
op
let vtune_found = v(vtune)
echo "vtune_found_op $&vtune_found"
ac dec 50 10k 100meg
wrdata {folder}/ac_found.txt mag(v(outp)-v(outn))
noise v(outp,outn) vinp dec 50 1k 5meg
setplot noise1
wrdata {folder}/noise.txt onoise_spectrum
setplot op1
{alter(neighbour)}
op
let vtune_next = v(vtune)
echo "vtune_next_op $&vtune_next"
{alter(START_CODE)}
ac dec 50 10k 100meg
wrdata {folder}/ac_start.txt mag(v(outp)-v(outn))
quit
.endc
.end
"""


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, failed = {}, []

    simulate(transient_deck(header, netlist, vdd, folder), folder / "transient.sp")
    logic = read_table(folder / "logic.txt", 18)
    time = logic[:, 0]
    done = crossings(time, logic[:, 1], vdd / 2)
    code = sum(int(logic[-1, 5 + 2 * bit] > vdd / 2) << bit for bit in range(6))
    figures["code"] = code
    if done:
        figures["cal_cycles"] = (done[0] - RELEASE) / PERIOD
    else:
        failed.append("done never rose")

    plates = read_table(folder / "plates.txt", 4)
    windows = [t for t in crossings(logic[:, 0], logic[:, 3], vdd / 2) if t > RELEASE]
    residues = []
    for start in windows:
        plate = np.interp(start, plates[:, 0], plates[:, 1])
        threshold = np.interp(start, plates[:, 2], plates[:, 3])
        residues.append(100 * (plate + threshold) / threshold)
    if residues:
        figures["preload_residue_pct"] = worst(residues)
    else:
        failed.append("no integration window was seen")

    # Bias at the first window against its final value, since a wrong first bit stays
    bias = read_table(folder / "bias.txt", 4)
    if windows:
        first = [np.interp(windows[0], bias[:, 0], bias[:, column]) for column in (1, 3)]
        figures["bias_settle_mv"] = 1e3 * worst([first[0] - bias[-1, 1], first[1] - bias[-1, 3]])

    output = read_table(folder / "output.txt", 2)
    figures["thd_db"] = thd_db(output[:, 0], output[:, 1], SIGNAL_HZ, THD_PERIODS)
    settled = (done[0] if done else STOP) + 1e-6
    if settled > STOP - THD_PERIODS / SIGNAL_HZ:
        failed.append("the THD record overlaps the calibration")
    supply = read_table(folder / "supply.txt", 2)
    after = supply[:, 0] >= settled
    if np.count_nonzero(after) < 10:
        failed.append("too little record after done for the power")
    else:
        figures["power_mw"] = 1e3 * trapezoid(supply[after, 1], supply[after, 0]) / (supply[after, 0][-1] - supply[after, 0][0])
    vtune_transient = logic[-1, 17]

    text = simulate(small_signal_deck(header, netlist, vdd, code, folder), folder / "small_signal.sp")
    found = read_table(folder / "ac_found.txt", 2)
    start = read_table(folder / "ac_start.txt", 2)
    figures["fc_mhz"] = cutoff_hz(found[:, 0], found[:, 1]) / 1e6
    figures["fc_uncal_mhz"] = cutoff_hz(start[:, 0], start[:, 1]) / 1e6
    noise = read_table(folder / "noise.txt", 2)
    figures["noise_uvrms"] = 1e6 * integrated_noise(noise[:, 0], noise[:, 1], 1e3, 4e6)
    vtune_op, vtune_next = echoed(text, "vtune_found_op"), echoed(text, "vtune_next_op")
    lsb = abs(vtune_next - vtune_op)
    figures["vtune_transient_v"] = vtune_transient
    figures["vtune_op_v"] = vtune_op
    figures["vtune_error_lsb"] = abs(vtune_transient - vtune_op) / lsb if lsb > 0 else float("inf")
    if not figures["vtune_error_lsb"] <= 0.25:
        failed.append(f"the decks disagree on vtune by {figures['vtune_error_lsb']:.3g} LSB")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for reason in failed:
        print(f"calibrate: {reason}", file=sys.stderr)
    return 1 if any("vtune" in reason for reason in failed) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
