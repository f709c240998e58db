"""Replica against filter transconductance under mismatch, split by device group."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from powtune.measure import MeasureError

# Device groups of gm_cell by instance-name prefix, first match wins. A prefix that ends
# in a digit stops where the name's number does, so M1 takes M1A but not M10A or M15.
GROUPS = [
    ("pair", ["M1", "M2"]),
    ("cmfb", ["MC", "MF", "MA", "MB", "MT", "ML", "CC", "RZ", "RL", "RDEG"]),
    ("strings", ["R"]),
    ("switches", ["MS", "MD"]),
    ("tune_copies", ["M6", "M7", "M8"]),
    ("injection", ["M3", "M4", "M5"]),
    ("sinks", ["M9", "M10"]),
    ("cascodes", ["M11", "M12"]),
    ("top", ["M15", "M16", "M17", "M18"]),
]
SHARED = "shared"
SHARED_CELLS = ("bias_gen", "tune_gen")

# In the kit's continuous models the instance parameter mult divides the mismatch draw and
# reaches nothing else, so mult=1e12 switches a device's mismatch off while it still draws,
# which keeps the draws of the other devices in place. Listed with the inner element and
# parameter that show the draw.
DRAWS = {
    "sky130_fd_pr__nfet_01v8": [("m", "msky130_fd_pr__nfet_01v8", "delvto")],
    "sky130_fd_pr__pfet_01v8": [("m", "msky130_fd_pr__pfet_01v8", "delvto")],
    "sky130_fd_pr__res_high_po": [("r", "rbody", "resistance"), ("r", "rhead", "resistance")],
    "sky130_fd_pr__cap_mim_m3_1": [("c", "c1", "capacitance")],
}
OFF = "1e12"

CELLS = 7
CODE = 32
TUNE_CURRENT = 4e-6 + CODE * 0.25e-6
FREQUENCY = 10e3
VCM = 0.45

# c4 for six cells: the mean of a sample standard deviation over the true sigma
C4_SIX = 0.9515


class BenchError(RuntimeError):
    pass


def group_of(name):
    stem = name.upper()
    if stem.startswith("X"):
        stem = stem[1:]
    for group, prefixes in GROUPS:
        for prefix in prefixes:
            rest = stem[len(prefix):]
            if stem.startswith(prefix) and not (prefix[-1].isdigit() and rest[:1].isdigit()):
                return group
    raise BenchError(f"gm_cell device {name} falls in no device group; add its prefix to GROUPS")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Logical lines of each .subckt of a netlist, by lower-case name, header first."""
    found, current = {}, None
    for line in logical_lines(text):
        key = line.split()[0].lower()
        if key == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt in {current}")
            current = line.split()[1].lower()
            found[current] = [line]
        elif key == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def instance(line):
    """Name and model of an X line: the last word before the first parameter."""
    words = line.split()
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 3:
        raise BenchError(f"can't read the instance '{line[:60]}'")
    return positional[0].lower(), positional[-1].lower()


def devices(body, cell):
    """(name, model) of every kit device in a subcircuit body; any other instance is an error."""
    found = []
    for line in body[1:]:
        if not line.lower().startswith("x"):
            continue
        name, model = instance(line)
        if model not in DRAWS:
            raise BenchError(f"{cell} instance {name} is a {model}, whose mismatch this bench can't switch off")
        found.append((name, model))
    return found


def plain(name):
    """An instance name that ngspice's @device[parameter] can reach: xschem's arrays give xm1[2]."""
    return re.sub(r"\W", "_", name.lower())


def with_mult(line, value):
    if re.search(r"\bmult\s*=", line):
        return re.sub(r"\bmult\s*=\s*\S+", f"mult={value}", line)
    return f"{line} mult={value}"


def rewritten(cells, active):
    """The cells' text with the mismatch of every device outside the active groups off."""
    text = []
    for cell, body in cells.items():
        out = [body[0]]
        names = set()
        for line in body[1:]:
            if line.lower().startswith("x"):
                name, _ = instance(line)
                group = group_of(name) if cell == "gm_cell" else SHARED
                if group not in active:
                    line = with_mult(line, OFF)
                if plain(name) in names:
                    raise BenchError(f"{cell} has two instances named {plain(name)} once made plain")
                names.add(plain(name))
                line = plain(name) + line[len(name):]
            out.append(line)
        text.append("\n".join(out + [".ends"]))
    return "\n\n".join(text) + "\n"


def probes(cells):
    """Every draw of the bench as (label, ngspice vector)."""
    found = []
    places = [(f"xcell{k}", "gm_cell") for k in range(CELLS)] + [("xbias", "bias_gen"), ("xtune", "tune_gen")]
    for place, cell in places:
        for name, model in devices(cells[cell], cell):
            for kind, inner, parameter in DRAWS[model]:
                found.append((f"{place}.{name}.{inner}", f"@{kind}.{place}.{plain(name)}.{inner}[{parameter}]"))
    return found


def wire(name, header, nets=None):
    """An instance line: each port on the net of its own name unless nets says otherwise, vss on 0."""
    words = header.split()
    nets = {"vss": "0", **(nets or {})}
    return " ".join([name] + [nets.get(port.lower(), port.lower()) for port in words[2:]] + [words[1]])


def deck(header, cells_file, headers, vectors, folder, label):
    cells = "\n".join(
        f"rinp{k} inps inp{k} 1k\nrinn{k} inns inn{k} 1k\n"
        + wire(f"xcell{k}", headers["gm_cell"], {"inp": f"inp{k}", "inn": f"inn{k}", "outp": f"outp{k}",
                                                 "outn": f"outn{k}", "cmp": f"outp{k}", "cmn": f"outn{k}"})
        + f"\nvoutp{k} outp{k} 0 dc {VCM}\nvoutn{k} outn{k} 0 dc {VCM}"
        for k in range(CELLS))
    reads = "\n".join(f"let draws[{i}] = {vector}" for i, vector in enumerate(vectors))
    gms = "\n".join(f"let gm[{k}] = real(i(voutp{k}) - i(voutn{k}))/2" for k in range(CELLS))
    return f"""* replica_mismatch {label}: seven gm_cells on one bias at code {CODE}
.include {header}
.include {cells_file}

* References as the IP sees them
vdd vdd 0 {{vdd}}
iref 0 ibias 10u
rref ibias 0 20meg
vcmsrc vcmref 0 {VCM}
rcm vcmref vcm 5k
rdac ibdac 0 70k
itune itune 0 {TUNE_CURRENT:.6g}
rtune itune 0 20meg
{wire("xbias", headers["bias_gen"])}
{wire("xtune", headers["tune_gen"])}

* Inputs through 1 kOhm a side, outputs held at vcm
vinp inps 0 dc {VCM} ac 0.5
vinn inns 0 dc {VCM} ac -0.5
{cells}
.option klu

.control
set num_threads=1
set numdgt=12
op
let draws = vector({len(vectors)})
{reads}
print draws > {folder}/{label}.draws
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gm = vector({CELLS})
{gms}
print gm > {folder}/{label}.gm
quit
.endc
.end
"""


def read_printed(path, count):
    """A vector that ngspice's print wrote to a file, as floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\d+)\s+(\S.*?)\s*$", line)
        if match:
            try:
                values[int(match[1])] = float(match[2].split()[-1])
            except ValueError:
                raise MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    if sorted(values) != list(range(count)):
        raise MeasureError(f"{path}: expected {count} values, found {len(values)}")
    array = np.array([values[i] for i in range(count)])
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{path}: value is not finite")
    return array


def checked(gm):
    gm = np.asarray(gm, dtype=float)
    if gm.shape != (CELLS,) or not np.all(np.isfinite(gm)):
        raise MeasureError(f"expected {CELLS} finite transconductances, got {gm.shape}")
    if np.any(gm <= 0):
        raise MeasureError("a cell's transconductance is not positive")
    return gm


def ratio_pct(gm):
    """100 (gm_0 / mean(gm_1..6) - 1): cell 0 is the replica, the rest the filter's cells."""
    gm = checked(gm)
    return 100 * (gm[0] / np.mean(gm[1:]) - 1)


def cell_sigma_pct(gm):
    """Sigma of one filter cell's gm about the six cells' mean, in percent, unbiased by c4; the replica is left out."""
    cells = checked(gm)[1:]
    return 100 * np.std(cells / np.mean(cells), ddof=1) / C4_SIX


def same(a, b, tolerance=1e-9):
    return np.abs(a - b) <= tolerance * np.maximum(np.abs(a), np.abs(b))


def check_draws(draws, full, nominal, inside):
    """Labels of the draws that break the split: inside the group as in the full run, outside as nominal."""
    wrong = ~np.where(inside, same(draws, full), same(draws, nominal))
    return np.nonzero(wrong)[0]


def simulate(text, path):
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=path.parent)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line for line in lines if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", line, re.I)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:2]}; see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    found = subcircuits(Path(netlist).read_text())
    missing = [cell for cell in ("gm_cell",) + SHARED_CELLS if cell not in found]
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    cells = {cell: found[cell] for cell in ("gm_cell",) + SHARED_CELLS}
    ports = cells["gm_cell"][0].lower().split()[2:]
    absent = [port for port in ("inp", "inn", "outp", "outn", "cmp", "cmn") if port not in ports]
    if absent:
        raise BenchError(f"gm_cell has no port {', '.join(absent)}")
    members = {name: group_of(name) for name, _ in devices(cells["gm_cell"], "gm_cell")}
    for cell in SHARED_CELLS:
        devices(cells[cell], cell)

    probe = probes(cells)
    labels = [label for label, _ in probe]
    owner = [members[label.split(".")[1]] if label.startswith("xcell") else SHARED for label in labels]
    names = [group for group, _ in GROUPS]
    runs = {"full": set(names) | {SHARED}, "nominal": set()}
    runs.update({group: {group} for group in names + [SHARED]})

    gm, draws = {}, {}
    for label, active in runs.items():
        cells_file = folder / f"cells_{label}.spice"
        cells_file.write_text(rewritten(cells, active))
        text = deck(header, cells_file, {cell: body[0] for cell, body in cells.items()},
                    [vector for _, vector in probe], folder, label)
        simulate(text, folder / f"{label}.sp")
        gm[label] = read_printed(folder / f"{label}.gm", CELLS)
        draws[label] = read_printed(folder / f"{label}.draws", len(probe))

    moved = ~same(draws["full"], draws["nominal"])
    if re.search(r"MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text()) and not np.all(moved):
        raise BenchError(f"mult={OFF} did not change the draw of {labels[np.argmin(moved)]}, so it can't switch mismatch off")
    for label in names + [SHARED]:
        inside = np.array([group == label for group in owner])
        wrong = check_draws(draws[label], draws["full"], draws["nominal"], inside)
        if len(wrong):
            raise BenchError(f"the {label} run draws differently from the full run at {labels[wrong[0]]} and {len(wrong) - 1} more")

    figures = {"ratio_pct": ratio_pct(gm["full"])}
    for label in names + [SHARED]:
        figures[f"ratio_{label}_pct"] = ratio_pct(gm[label])
    figures["ratio_nominal_pct"] = ratio_pct(gm["nominal"])
    figures["ratio_group_sum_pct"] = sum(figures[f"ratio_{label}_pct"] for label in names + [SHARED])
    figures["cell_sigma_pct"] = cell_sigma_pct(gm["full"])
    for label in names + [SHARED]:
        figures[f"cell_sigma_{label}_pct"] = cell_sigma_pct(gm[label])
    figures["cell_sigma_nominal_pct"] = cell_sigma_pct(gm["nominal"])
    figures["gm_replica_us"] = 1e6 * gm["full"][0]
    figures["gm_filter_us"] = 1e6 * np.mean(gm["full"][1:])
    figures["mismatch_draws"] = int(np.count_nonzero(moved))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"replica_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
