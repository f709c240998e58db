import pytest

from powtune.calibrate import BenchError, seed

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
