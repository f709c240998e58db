import re

import pytest

from powtune.calibrate import (BenchError, node_voltages, seed, simulate, small_signal_deck, supply_ramp,
                               transient_deck)

def wrnodev(time, nodes):
    """A record as ngspice's wrnodev writes it."""
    lines = ["* Intermediate Transient Solution", "* Circuit: * powtune calibration transient",
             f"* Recorded at simulation time: {time}"]
    return "\n".join(lines + [f".ic v({node}) = {value}" for node, value in nodes.items()]) + "\n"


# Outside the IP, or code lines and DAC nodes, which the seed leaves out
FIXED = {"xip.d0": 1.79957, "xip.d0_b": 1.31038e-08, "xip.d5_b": 1.79957, "xip.xdac.c0": 0.697451}
HALF = wrnodev(2.35001e-05, {"vdd": 1.79957, "clock_in": 1.79861, "xip.n1p": 0.3, "xip.n1n": 0.6,
                             "xip.xbias.mrs[3]": 0.88102, **FIXED})
FINAL = wrnodev(2.6e-05, {"vdd": 1.79957, "clock_in": 0.000318515, "xip.n1p": 0.6, "xip.n1n": 0.3,
                          "xip.xbias.mrs[3]": 0.88104, **FIXED})


def records(folder, half=HALF, final=FINAL):
    paths = [folder / "half.ic", folder / "final.ic"]
    for path, text in zip(paths, (half, final)):
        path.write_text(text)
    return paths


def test_seed_is_the_mean_of_the_inner_nodes(tmp_path):
    path = tmp_path / "seed.spice"
    seed(records(tmp_path), path)
    assert path.read_text().splitlines() == [
        ".nodeset v(xip.n1p)=0.45",
        ".nodeset v(xip.n1n)=0.45",
        ".nodeset v(xip.xbias.mrs[3])=0.88103",
    ]


@pytest.mark.parametrize("text", [
    "",
    "* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n",
    ".ic v(xip.vbp) = 1.02731\n.ic v(xip.vbn) 0.5\n",
    ".ic v(xip.vbp) = high\n",
    ".ic v(xip.vbp) = nan\n",
])
def test_seed_refuses_a_bad_record(tmp_path, text):
    with pytest.raises(BenchError):
        seed(records(tmp_path, text, text), tmp_path / "seed.spice")


def test_seed_needs_the_same_nodes_in_both_records(tmp_path):
    with pytest.raises(BenchError):
        seed(records(tmp_path, final=FINAL.replace("xip.n1n", "xip.n2n")), tmp_path / "seed.spice")


def test_seed_needs_both_records(tmp_path):
    paths = records(tmp_path)
    paths[0].unlink()
    with pytest.raises(BenchError):
        seed(paths, tmp_path / "seed.spice")


# The search's phases after done: hold and park high, the rest low
PARKED = {"run": 0, "drive": 0, "flip": 0, "hold": 1, "latch": 0, "park": 1}


def test_small_signal_deck_holds_the_phases_after_done():
    deck = small_signal_deck("header.spice", "cells.spice", 1.62, 29, PARKED)
    holds = dict(re.findall(r"(?m)^vhold_(\w+) \w+ 0 dc (\S+)$", deck))
    assert {name: float(level) for name, level in holds.items()} == {
        "code0": 1.62, "code1": 0, "code2": 1.62, "code3": 1.62, "code4": 1.62, "code5": 0,
        "run": 0, "drive": 0, "flip": 0, "hold": 1.62, "latch": 0, "park": 1.62}


# Run folders with capitals and spaces, which ngspice's wrnodev would lowercase

@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "Sign-off Runs" / "Calibrate TT"
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "seed.spice"):
        (folder / name).write_text("* stand-in\n")
    return folder


def decks(folder):
    header, netlist = str(folder / "header.spice"), str(folder / "cells.spice")
    return [transient_deck(header, netlist, 1.8, 0.5, 1e-6), small_signal_deck(header, netlist, 1.8, 29, PARKED)]


def test_decks_write_their_records_by_bare_names(run_folder):
    for deck in decks(run_folder):
        records = re.findall(r"(?m)^\s*(?:wrnodev|wrdata)\s+(\S+)", deck)
        assert records and all("/" not in record for record in records)


def test_decks_include_files_that_ngspice_finds_from_the_run_folder(run_folder):
    for deck in decks(run_folder):
        paths = re.findall(r"(?m)^\.include\s+(.*?)\s*$", deck)
        assert paths
        for path in paths:
            if " " in path:
                assert path.startswith('"') and path.endswith('"')
            assert (run_folder / path.strip('"')).is_file(), path


def test_records_land_in_a_run_folder_with_capitals_and_spaces(run_folder):
    deck = "* record\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nwrnodev half.ic\nquit\n.endc\n.end\n"
    simulate(deck, run_folder / "record.sp")
    assert node_voltages(run_folder / "half.ic") == pytest.approx({"a": 1.2, "b": 0.6})


# The supplies' ramp, with rst_n released at its end

@pytest.mark.parametrize("text, seconds", [("20n", 20e-9), ("1u", 1e-6), ("1e-6", 1e-6), ("20ns", 20e-9), ("1.5u", 1.5e-6)])
def test_ramp_reads_a_time(monkeypatch, text, seconds):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    assert supply_ramp() == pytest.approx(seconds)


def test_ramp_defaults_to_one_microsecond(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAMP", raising=False)
    assert supply_ramp() == pytest.approx(1e-6)


@pytest.mark.parametrize("text", ["abc", "5n", "3u", "62.5n", "1.31u"])
def test_ramp_refuses_a_bad_time_or_a_release_on_a_clock_edge(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RAMP", text)
    with pytest.raises(BenchError):
        supply_ramp()


def test_reset_is_released_at_the_ramps_end(run_folder):
    deck = transient_deck(str(run_folder / "header.spice"), str(run_folder / "cells.spice"), 1.8, 0.5, 20e-9)
    assert "vsupply vdd_source 0 pwl(0 0 2e-08 1.8)" in deck
    assert "vreset reset_source 0 pwl(0 0 2e-08 0 2.2e-08 1.8)" in deck
