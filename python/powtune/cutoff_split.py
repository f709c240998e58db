"""Split of the filter's cutoff against gm/C over temperature, passives and code."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from powtune.measure import MeasureError, cutoff_hz, read_table
from powtune.replica_mismatch import BenchError, subcircuits, wire

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
CELLS = ["build/gm_cell.spice", "build/bias_gen.spice", "build/tune_gen.spice"]
FILTER = "spice/filter.spice"

CODES = (32, 58)
SUPPLIES = (("ff", 1.98), ("tt", 1.8))
TEMPS = (-20, 27, 85)
PASSIVES = ("low", "typ", "high")

VCM = 0.45
ADC_LOAD = 0.5e-12
GM_HZ = 10e3
PROBE_HZ = 4e6
TARGET_HZ = 4e6
CM_STEP = 5e-3
MIM = "sky130_fd_pr__cap_mim_m3_1"

# The filter's sense lines on their own nodes, as the IP wires them
SENSE = {"s1p": "n1p", "s1n": "n1n", "s2p": "n2p", "s2n": "n2n", "s3p": "outp", "s3n": "outn"}
SOURCE = ("inp", "inn")
OUTPUT = ("outp", "outn")
PARTS = ("capacitance", "delay", "common_mode", "rest")


def header(process, vdd, temp, passives):
    """Models as signoff's header gives them, for any process, supply, temperature and passives."""
    res, cap, rescap = {"low": ("low", "low", "res_low__cap_low"),
                        "typ": ("nom", "nom", "res_typical__cap_typical"),
                        "high": ("high", "high", "res_high__cap_high")}[passives]
    lines = [f"* {process}, {vdd} V, {temp} C, {passives} passives",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    models = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice"]
    models += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    models += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
               f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {KIT / model}" for model in models]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# Filter netlist

def nets_of(line):
    """Nets of an element line: X takes all words between name and model, others the usual count."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        if len(positional) < 3:
            raise BenchError(f"can't read the instance '{line[:60]}'")
        return positional[1:-1], positional[-1].lower()
    count = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "m": 4}.get(kind)
    if count is None:
        raise BenchError(f"filter element {words[0]} is of a kind this split can't flatten")
    return words[1:1 + count], None


class Ladder:
    """The filter's cells, nodes and MIM capacitors, in the nets of the top level."""

    def __init__(self, text):
        found = subcircuits(text)
        if "filter" not in found:
            raise BenchError("no subcircuit filter")
        body = found["filter"]
        ports = body[0].lower().split()[2:]
        absent = [port for port in SOURCE + OUTPUT + tuple(SENSE) if port not in ports]
        if absent:
            raise BenchError(f"filter has no port {', '.join(absent)}")
        self.header = body[0]
        self.map = {port: "0" if port == "vss" else SENSE.get(port, port) for port in ports}
        self.body = body[1:]
        probes = self.probes()
        self.cells, self.mims, nodes = [], [], []
        for line in self.body:
            nets, model = nets_of(line)
            name = line.split()[0].lower()
            if model == "gm_cell":
                nets = nets[:2] + [probes.get(net.lower(), net) for net in nets[2:4]] + nets[4:]
            nets = [self.net(net) for net in nets]
            if model == "gm_cell":
                self.cells.append((name, (nets[0], nets[1]), (nets[2], nets[3])))
                if (nets[2], nets[3]) not in nodes and (nets[3], nets[2]) not in nodes:
                    nodes.append((nets[2], nets[3]))
            elif model == MIM:
                self.mims.append((name, nets[0], nets[1]))
        self.nodes = nodes
        if OUTPUT not in nodes:
            raise BenchError("no cell drives the filter's output")
        self.output = nodes.index(OUTPUT)
        self.wiring = [(self.port(inputs), self.port(outputs)) for _, inputs, outputs in self.cells]
        if any(node == "source" for node, _ in (output for _, output in self.wiring)):
            raise BenchError("a cell drives the filter's input")

    def net(self, net):
        return self.map.get(net.lower(), f"filter_{net}")

    def probes(self):
        """The nets that a 0 V source joins to another, as the net each one stands for."""
        joined = {}
        for line in self.body:
            words = line.split()
            if words[0][0].lower() != "v":
                continue
            value = [word.lower() for word in words[3:]]
            if value not in (["0"], ["dc", "0"]):
                raise BenchError(f"filter source {words[0]} is not a 0 V probe")
            joined[words[1].lower()] = words[2].lower()
        return joined

    def instance(self):
        return wire("xfilter", self.header, SENSE)

    def port(self, pair):
        """(node index or 'source', sign) of a differential pair of nets."""
        for index, node in enumerate(self.nodes):
            if pair == node:
                return index, 1
            if pair == node[::-1]:
                return index, -1
        if pair == SOURCE:
            return "source", 1
        if pair == SOURCE[::-1]:
            return "source", -1
        raise BenchError(f"the pair {pair} is neither a filter node nor the input")

    def self_loops(self):
        return [k for k, ((into, _), (node, _)) in enumerate(self.wiring) if into == node]

    def mim_per_node(self, values):
        """Differential MIM capacitance of each node from the capacitors' values by name."""
        total = [0.0] * len(self.nodes)
        for name, a, b in self.mims:
            for index, (p, n) in enumerate(self.nodes):
                if {a, b} == {p, n}:
                    total[index] += values[name]
                    break
                if {a, b} in ({p, "0"}, {n, "0"}):
                    total[index] += values[name] / 2
                    break
            else:
                raise BenchError(f"MIM {name} sits on no single filter node")
        return total

    def flattened(self, reroute):
        """The filter's lines at the top level, with the inputs of the cells in reroute on their own nets."""
        lines = []
        for line in self.body:
            words = line.split()
            nets, model = nets_of(line)
            mapped = [self.net(net) for net in nets]
            name = words[0].lower()
            if model == "gm_cell" and any(name == self.cells[k][0] for k in reroute):
                mapped[0], mapped[1] = f"{mapped[0]}_self", f"{mapped[1]}_self"
            lines.append(" ".join([words[0]] + mapped + words[1 + len(nets):]))
        return "\n".join(lines)


# Ideal gm-C network

def network_gain(freq, wiring, output, gm, capacitance, conductance=None, delay=0.0):
    """Differential gain from the source to node `output` of an ideal gm-C network.

    wiring holds ((input node or 'source', sign), (output node, sign)) for each cell, gm its
    transconductance, and each node has a differential capacitance and conductance. Each cell
    lags by `delay` seconds.
    """
    freq = np.asarray(freq, dtype=float)
    count = len(capacitance)
    if conductance is None:
        conductance = [0.0] * count
    if len(gm) != len(wiring) or len(conductance) != count:
        raise MeasureError("one gm a cell and one capacitance and conductance a node are needed")
    if not all(c > 0 for c in capacitance) or not all(g > 0 for g in gm):
        raise MeasureError("capacitances and transconductances must be positive")
    gain = np.empty(len(freq), dtype=complex)
    for i, f in enumerate(freq):
        s = 2j * math.pi * f
        matrix = np.diag([s * c + g for c, g in zip(capacitance, conductance)]).astype(complex)
        drive = np.zeros(count, dtype=complex)
        for ((into, sign_in), (node, sign_out)), g in zip(wiring, gm):
            term = sign_in * sign_out * g * np.exp(-s * delay)
            if into == "source":
                drive[node] += term
            else:
                matrix[node, into] -= term
        gain[i] = np.linalg.solve(matrix, drive)[output]
    return gain


def network_cutoff(wiring, output, gm, capacitance, conductance=None, delay=0.0, start=1e4, stop=1e9):
    freq = np.logspace(math.log10(start), math.log10(stop), 3001)
    return cutoff_hz(freq, network_gain(freq, wiring, output, gm, capacitance, conductance, delay))


def split(fc_filter, fc_mim, fc_node, fc_delay, fc_cm):
    """The cutoff ratio and its parts, each as 100 ln(ratio) so that they add up."""
    values = [fc_filter, fc_mim, fc_node, fc_delay, fc_cm]
    if not all(v > 0 and math.isfinite(v) for v in values):
        raise MeasureError("cutoffs must be positive and finite")
    parts = {"capacitance": fc_node / fc_mim, "delay": fc_delay / fc_node,
             "common_mode": fc_cm / fc_delay, "rest": fc_filter / fc_cm}
    return 100 * math.log(fc_filter / fc_mim), {name: 100 * math.log(r) for name, r in parts.items()}


def shares(total, parts):
    """Each part's share of the variance of the total over the points (cov/var, summing to one)."""
    total = np.asarray(total, dtype=float)
    if len(total) < 2 or np.var(total) == 0:
        raise MeasureError("the total needs at least two points that differ")
    centred = total - total.mean()
    return {name: float(np.dot(np.asarray(values) - np.mean(values), centred) / np.dot(centred, centred))
            for name, values in parts.items()}


# Decks

def references(code, headers):
    return f"""vdd vdd 0 {{vdd}}
iref 0 ibias 10u
rref ibias 0 20meg
vcmsrc vcmref 0 {VCM}
rcm vcmref vcm 5k
rdac ibdac 0 70k
itune itune 0 {4e-6 + code * 0.25e-6:.6g}
rtune itune 0 20meg
{wire("xbias", headers["bias_gen"])}
{wire("xtune", headers["tune_gen"])}
"""


def includes(header_file):
    """The point's models, then the snapshot of the cells taken when the run started."""
    return f".include {header_file}\n.include {header_file.parent.parent / 'cells.spice'}"


def cell_deck(header_file, code, headers, folder):
    gm = "let g = (i(voutp)-i(voutn))/2/(v(inp)-v(inn))"
    return f"""* cutoff_split: lone cell at code {code}, outputs held at vcm
{includes(header_file)}
{references(code, headers)}
vinp inps 0 dc {VCM} ac 0.5
vinn inns 0 dc {VCM} ac -0.5
rinp inps inp 1k
rinn inns inn 1k
{wire("xdut", headers["gm_cell"], {"cmp": "outp", "cmn": "outn"})}
voutp outp 0 dc {VCM}
voutn outn 0 dc {VCM}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
op
ac lin 1 {GM_HZ:g} {GM_HZ:g}
{gm}
wrdata {folder}/cell_low.txt g
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
{gm}
wrdata {folder}/cell_probe.txt g
alter vinp dc={VCM + CM_STEP}
alter vinn dc={VCM + CM_STEP}
op
ac lin 1 {GM_HZ:g} {GM_HZ:g}
{gm}
wrdata {folder}/cell_cm_up.txt g
alter vinp dc={VCM - CM_STEP}
alter vinn dc={VCM - CM_STEP}
op
ac lin 1 {GM_HZ:g} {GM_HZ:g}
{gm}
wrdata {folder}/cell_cm_down.txt g
quit
.endc
.end
"""


def filter_deck(header_file, code, headers, ladder, folder):
    mims = " ".join(f"@c.xfilter.{name}.c1[capacitance]" for name, _, _ in ladder.mims)
    nodes = " ".join(f"v({p}) v({n})" for p, n in ladder.nodes)
    return f"""* cutoff_split: filter at code {code} into the ADC load
{includes(header_file)}
{references(code, headers)}
vinp inps 0 dc {VCM} ac 0.5
vinn inns 0 dc {VCM} ac -0.5
rinp inps inp 1k
rinn inns inn 1k
{ladder.instance()}
cadcp outp 0 {ADC_LOAD:g}
cadcn outn 0 {ADC_LOAD:g}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
op
wrdata {folder}/filter_nodes.txt {nodes}
wrdata {folder}/filter_mims.txt {mims}
ac dec 200 100k 30meg
wrdata {folder}/filter_ac.txt v(outp)-v(outn)
quit
.endc
.end
"""


def node_deck(header_file, code, headers, ladder, voltages, folder):
    # Every node is held at its operating point and driven in turn, so no cell's gm reaches the
    # driven node. A cell that senses its own node (G_rs) would, so its inputs get nets of their
    # own, held at the same level, and their admittance is added to the node's.
    loops = ladder.self_loops()
    held = dict(voltages)
    lines, analyses = [], []
    for k in loops:
        (into, _), _ = ladder.wiring[k]
        for net in ladder.nodes[into]:
            held[f"{net}_self"] = voltages[net]
    for net, value in held.items():
        lines.append(f"vh_{net} {net} 0 dc {value:.12g} ac 0")
    groups = [(f"node{k}", ladder.nodes[k]) for k in range(len(ladder.nodes))]
    groups += [(f"self{k}", tuple(f"{net}_self" for net in ladder.nodes[ladder.wiring[k][0][0]])) for k in loops]
    for label, (p, n) in groups:
        analyses.append(f"alter vh_{p} acmag=0.5\nalter vh_{n} acmag=-0.5")
        for tag, f in (("probe", PROBE_HZ), ("low", GM_HZ)):
            analyses.append(f"ac lin 1 {f:g} {f:g}\nlet y = -(i(vh_{p})-i(vh_{n}))/2\nwrdata {folder}/{label}_{tag}.txt y")
        analyses.append(f"alter vh_{p} acmag=0\nalter vh_{n} acmag=0")
    return f"""* cutoff_split: node admittances at code {code}, every node held at its operating point
{includes(header_file)}
{references(code, headers)}
vinp inps 0 dc {VCM} ac 0
vinn inns 0 dc {VCM} ac 0
rinp inps inp 1k
rinn inns inn 1k
cadcp outp 0 {ADC_LOAD:g}
cadcn outn 0 {ADC_LOAD:g}
{ladder.flattened(loops)}
{chr(10).join(lines)}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
op
{chr(10).join(analyses)}
quit
.endc
.end
"""


def simulate(text, path):
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=path.parent)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|singular", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {bad[:2]}")


def complex_at(path):
    row = read_table(path, 3)
    if len(row) != 1:
        raise MeasureError(f"{path}: expected one frequency")
    return complex(row[0, 1], row[0, 2])


# One point

def point(folder, ladder, headers, code, process, vdd, temp, passives):
    folder.mkdir(parents=True, exist_ok=True)
    header_file = folder / "header.spice"
    header_file.write_text(header(process, vdd, temp, passives))

    simulate(cell_deck(header_file, code, headers, folder), folder / "cell.sp")
    gm_low = complex_at(folder / "cell_low.txt")
    gm_probe = complex_at(folder / "cell_probe.txt")
    gm = gm_low.real
    if gm <= 0:
        raise MeasureError(f"{folder}: the lone cell's gm is not positive")
    delay = -np.angle(gm_probe / gm_low) / (2 * math.pi * PROBE_HZ)
    slope = (complex_at(folder / "cell_cm_up.txt").real - complex_at(folder / "cell_cm_down.txt").real) / (2 * CM_STEP) / gm

    simulate(filter_deck(header_file, code, headers, ladder, folder), folder / "filter.sp")
    nets = [net for pair in ladder.nodes for net in pair]
    levels = read_table(folder / "filter_nodes.txt", 1 + len(nets))[0, 1:]
    voltages = dict(zip(nets, levels))
    mim_values = dict(zip([name for name, _, _ in ladder.mims], read_table(folder / "filter_mims.txt", 1 + len(ladder.mims))[0, 1:]))
    response = read_table(folder / "filter_ac.txt", 3)
    fc_filter = cutoff_hz(response[:, 0], response[:, 1] + 1j * response[:, 2])

    simulate(node_deck(header_file, code, headers, ladder, voltages, folder), folder / "nodes.sp")
    omega = 2 * math.pi * PROBE_HZ
    capacitance, conductance = [], []
    for k in range(len(ladder.nodes)):
        capacitance.append(complex_at(folder / f"node{k}_probe.txt").imag / omega)
        conductance.append(complex_at(folder / f"node{k}_low.txt").real)
    for k in ladder.self_loops():
        into = ladder.wiring[k][0][0]
        capacitance[into] += complex_at(folder / f"self{k}_probe.txt").imag / omega
        conductance[into] += complex_at(folder / f"self{k}_low.txt").real
    mim = ladder.mim_per_node(mim_values)

    # Each cell's gm at the common mode of the node that drives it
    common = [(voltages[p] + voltages[n]) / 2 - VCM for p, n in ladder.nodes]
    gm_cells = [gm * (1 + slope * (0.0 if into == "source" else common[into])) for (into, _), _ in ladder.wiring]

    wiring, out = ladder.wiring, ladder.output
    uniform = [gm] * len(wiring)
    fc_mim = network_cutoff(wiring, out, uniform, mim)
    fc_node = network_cutoff(wiring, out, uniform, capacitance)
    fc_delay = network_cutoff(wiring, out, uniform, capacitance, delay=delay)
    fc_cm = network_cutoff(wiring, out, gm_cells, capacitance, delay=delay)
    fc_full = network_cutoff(wiring, out, gm_cells, capacitance, conductance, delay=delay)
    total, parts = split(fc_filter, fc_mim, fc_node, fc_delay, fc_cm)
    parts["conductance"] = 100 * math.log(fc_full / fc_cm)

    # The delay's share grows with the cutoff that the point happens to have, so it is given
    # again with the node capacitances scaled as if the filter's cutoff were the calibrated 4 MHz.
    scaled = [c * fc_filter / TARGET_HZ for c in capacitance]
    parts["delay_at_target"] = 100 * math.log(network_cutoff(wiring, out, uniform, scaled, delay=delay)
                                              / network_cutoff(wiring, out, uniform, scaled))
    return {"code": code, "process": process, "vdd": vdd, "temp": temp, "passives": passives,
            "gm_us": 1e6 * gm, "delay_ns": 1e9 * delay, "slope_pct_mv": 100 * slope / 1e3,
            "common_mv": [1e3 * c for c in common], "mim_pf": [1e12 * c for c in mim],
            "device_pf": [1e12 * (c - m) for c, m in zip(capacitance, mim)],
            "node_conductance_us": [1e6 * g for g in conductance],
            "fc_filter_mhz": fc_filter / 1e6, "fc_mim_mhz": fc_mim / 1e6, "fc_full_mhz": fc_full / 1e6,
            "ratio": fc_filter / fc_mim, "total": total, **parts}


# Table

def table(results):
    head = (f"{'code':>4} {'proc':>4} {'vdd':>5} {'temp':>4} {'pass':>4} | {'gm_uS':>7} {'tau_ns':>6} {'%/mV':>6} | "
            f"{'cm_mV N1/N2/N3':>17} | {'MIM_pF N1/N2/N3':>17} | {'dev_pF N1/N2/N3':>17} | "
            f"{'fc_filt':>7} {'fc_mim':>7} {'fc_all':>7} {'ratio':>6} | {'cap%':>6} {'delay%':>6} {'cm%':>6} {'rest%':>6} | {'G%':>6} {'d@4M%':>6}")
    lines = [head, "-" * len(head)]
    for r in results:
        triple = lambda values, f: "/".join(format(v, f) for v in values)
        lines.append(
            f"{r['code']:>4} {r['process']:>4} {r['vdd']:>5.2f} {r['temp']:>4} {r['passives']:>4} | "
            f"{r['gm_us']:>7.2f} {r['delay_ns']:>6.3f} {r['slope_pct_mv']:>6.3f} | "
            f"{triple(r['common_mv'], '+5.1f'):>17} | {triple(r['mim_pf'], '5.3f'):>17} | {triple(r['device_pf'], '5.3f'):>17} | "
            f"{r['fc_filter_mhz']:>7.4f} {r['fc_mim_mhz']:>7.4f} {r['fc_full_mhz']:>7.4f} {r['ratio']:>6.4f} | "
            f"{r['capacitance']:>+6.2f} {r['delay']:>+6.2f} {r['common_mode']:>+6.2f} {r['rest']:>+6.2f} | "
            f"{r['conductance']:>+6.2f} {r['delay_at_target']:>+6.2f}")
    return "\n".join(lines)


def summary(results, label):
    total = [r["total"] for r in results]
    parts = {name: [r[name] for r in results] for name in PARTS}
    share = shares(total, parts)
    lines = [f"{label}: {len(results)} points, 100 ln(fc_filter/fc_mim) from {min(total):+.2f} to {max(total):+.2f} "
             f"(spread {max(total) - min(total):.2f}, sigma {np.std(total):.2f})",
             f"  {'part':<12} {'mean':>7} {'min':>7} {'max':>7} {'spread':>7} {'share':>6}"]
    for name in PARTS:
        values = parts[name]
        lines.append(f"  {name:<12} {np.mean(values):>+7.2f} {min(values):>+7.2f} {max(values):>+7.2f} "
                     f"{max(values) - min(values):>7.2f} {share[name]:>6.2f}")
    for name, words in (("conductance", "(G of rest)"), ("delay_at_target", "(delay@4M)")):
        values = [r[name] for r in results]
        lines.append(f"  {words:<12} {np.mean(values):>+7.2f} {min(values):>+7.2f} {max(values):>+7.2f} "
                     f"{max(values) - min(values):>7.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the decks and logs")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--codes", default=",".join(map(str, CODES)))
    parser.add_argument("--supplies", default=",".join(f"{p}:{v}" for p, v in SUPPLIES))
    parser.add_argument("--temps", default=",".join(map(str, TEMPS)))
    parser.add_argument("--passives", default=",".join(PASSIVES))
    args = parser.parse_args(argv)

    # Snapshot of the netlists, since build/ can be rebuilt while the points run
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    snapshot = "\n".join((ROOT / name).read_text() for name in CELLS + [FILTER])
    (out / "cells.spice").write_text(snapshot)
    ladder = Ladder(snapshot)
    found = subcircuits(snapshot)
    missing = [cell for cell in ("gm_cell", "bias_gen", "tune_gen") if cell not in found]
    if missing:
        raise BenchError(f"no subcircuit {', '.join(missing)}")
    headers = {cell: found[cell][0] for cell in ("gm_cell", "bias_gen", "tune_gen")}
    points = [(code, process, float(vdd), int(temp), passives)
              for code in map(int, args.codes.split(","))
              for process, vdd in (item.split(":") for item in args.supplies.split(","))
              for temp in args.temps.split(",")
              for passives in args.passives.split(",")]
    for _, _, _, _, passives in points:
        if passives not in PASSIVES:
            raise BenchError(f"passives must be one of {', '.join(PASSIVES)}")

    def run(spec):
        code, process, vdd, temp, passives = spec
        return point(out / f"code{code}_{process}_{vdd:g}V_{temp}C_{passives}", ladder, headers, *spec)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run, points))

    print(table(results))
    for code in sorted({r["code"] for r in results}):
        for process in sorted({r["process"] for r in results}):
            chosen = [r for r in results if r["code"] == code and r["process"] == process]
            if len(chosen) > 1:
                print()
                print(summary(chosen, f"code {code}, {process}"))
        chosen = [r for r in results if r["code"] == code]
        if len({r["process"] for r in chosen}) > 1:
            print()
            print(summary(chosen, f"code {code}, all"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"cutoff_split: {error}", file=sys.stderr)
        sys.exit(1)
