"""Crossing runs: each block's shortest bench at the corners that the locked ones leave out. Not part of CI."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/powtune.toml"

# Process, supply, temperature and passives of each crossing. The locked slow is already
# slow and cold, and the locked fast_high_passives is fast against high passives when hot.
CORNERS = {
    "fast_low_supply": ("ff", 1.62, 85, "low"),
    "slow_low_passives_cold": ("ss", 1.62, -20, "low"),
    "slow_low_passives_hot": ("ss", 1.62, 85, "low"),
    "fast_high_passives_cold": ("ff", 1.98, -20, "high"),
}

# The shortest bench of each block: gm_cell also holds bias_gen and tune_gen, cmfb the
# filter's common-mode loops, calibrate the whole IP.
BENCHES = ["gm_cell", "tune_dac", "cal_ladder", "comparator", "integrator", "cmfb", "calibrate"]

# Clock duty at both ends of its range, with the mismatch samples of slow
DUTIES = "0.45,0.55"
DUTY_SAMPLES = 20

# The decks read the upper levels from the tree while each run goes on, so an edit there
# during the runs would mix two designs in one record.
INPUTS = ["spice/*.spice", "benches/*", "xschem/*.sch", "rtl/*", "python/powtune/*.py", "signoff/*.toml",
          "build/*.spice", "build/*.so"]


def configuration():
    """The locked configuration plus the crossing corners, as TOML text."""
    lines = [f'include = "{CONFIG}"']
    for name, (process, vdd, temp, passives) in CORNERS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def runs(config, out, benches, corners, cores, duty):
    commands = []
    for bench in benches:
        commands.append((bench, ["signoff", "sim", str(config), bench, "--corner", ",".join(corners),
                                 "--samples", "0", "-j", str(cores), "--out", str(out / bench)]))
    if duty:
        commands.append(("duty", ["signoff", "sim", str(config), "calibrate", "--corner", "slow",
                                  "--samples", str(DUTY_SAMPLES), "--at", f"duty={DUTIES}",
                                  "-j", str(cores), "--out", str(out / "duty")]))
    return commands


def fingerprint():
    files = {}
    for pattern in INPUTS:
        for path in ROOT.glob(pattern):
            if path.is_file():
                status = path.stat()
                files[str(path.relative_to(ROOT))] = (status.st_size, status.st_mtime_ns)
    return files


def changed(before, after):
    return sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))


def record(name, command, out):
    """Runs one signoff sim into out/NAME.log. A missed row is a result to record; a run
    that gave no value, or signoff failing on its own, is not."""
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (out / f"{name}.log").write_text(text)
    print(text, end="", flush=True)
    return done.returncode in (0, 1) and "not measured" not in text and "no value" not in text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings", help="folder of the records")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="these benches only")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="these crossings only")
    parser.add_argument("--no-duty", action="store_true", help="leave out the duty runs")
    parser.add_argument("--duty-only", action="store_true", help="the duty runs alone")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--dry-run", action="store_true", help="print the commands and stop")
    arguments = parser.parse_args()

    # signoff reads the configuration from outside the repository, and the paths in it
    # from the project's root, so the locked limits are included unchanged.
    with tempfile.TemporaryDirectory(prefix="powtune-crossings-") as scratch:
        config = Path(scratch, "crossings.toml")
        config.write_text(configuration())
        out = arguments.out.resolve()
        if arguments.duty_only and (arguments.no_duty or arguments.bench):
            parser.error("--duty-only takes no --bench and no --no-duty")
        benches = [] if arguments.duty_only else arguments.bench or BENCHES
        commands = runs(config, out, benches, arguments.corner or list(CORNERS), arguments.cores, not arguments.no_duty)
        if arguments.dry_run:
            print(configuration())
            for _, command in commands:
                print(" ".join(command))
            return 0
        out.mkdir(parents=True, exist_ok=True)
        (out / "crossings.toml").write_text(configuration())
        broken = []
        for name, command in commands:
            before = fingerprint()
            if not record(name, command, out):
                broken.append(name)
            edited = changed(before, fingerprint())
            if edited:
                print(f"crossings: {', '.join(edited)} changed during the {name} run", file=sys.stderr)
                if name not in broken:
                    broken.append(name)

    if broken:
        print(f"crossings: no figures from {', '.join(broken)}; see {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
