import math

import numpy as np
import pytest

from powtune.cutoff_split import Ladder, header, network_cutoff, shares, split
from powtune.measure import MeasureError
from powtune.replica_mismatch import BenchError

PORTS = "inp inn n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss"
BIAS = "vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd vss gm_cell"
FILTER = f"""* ladder
.subckt filter {PORTS}
xgin inp inn n1p n1n s1p s1n {BIAS}
xgrs n1n n1p n1p n1n s1p s1n {BIAS}
xg12 n2n n2p n1p n1n s1p s1n {BIAS}
xg21 n1p n1n n2p n2n s2p s2n {BIAS}
xg23 outn outp n2p n2n s2p s2n {BIAS}
xg32 n2p n2n outp outn s3p s3n {BIAS}
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1 m=1
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1 m=1
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
xc3a outp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
xc3b outn vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
cw_n1p n1p vss 15f
.ends filter
"""

# Bessel prototype c1 = 1/6, l2 = 0.48, c3 = 5/6 for a 1 s delay, whose -3 dB point is 1.7557 rad/s
GM = 100e-6
UNIT = GM / (2 * math.pi * 4e6 / 1.7557)
BESSEL = [UNIT / 6, 0.48 * UNIT, 5 / 6 * UNIT]


@pytest.fixture
def ladder():
    return Ladder(FILTER)


# Filter netlist

def test_ladder_wiring_and_signs(ladder):
    assert ladder.nodes == [("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn")]
    assert ladder.output == 2
    assert ladder.wiring == [(("source", 1), (0, 1)), ((0, -1), (0, 1)), ((1, -1), (0, 1)),
                             ((0, 1), (1, 1)), ((2, -1), (1, 1)), ((1, 1), (2, 1))]
    assert ladder.self_loops() == [1]


def test_mim_per_node_adds_floating_halves_and_halves_grounded_ones(ladder):
    values = {"xc1a": 0.3e-12, "xc1b": 0.4e-12, "xc2a": 1.6e-12, "xc3a": 1.0e-12, "xc3b": 1.2e-12}
    assert ladder.mim_per_node(values) == pytest.approx([0.7e-12, 1.6e-12, 1.1e-12])


def test_flattened_moves_only_the_self_loop_inputs(ladder):
    lines = {line.split()[0]: line.split() for line in ladder.flattened([1]).splitlines()}
    assert lines["xgrs"][1:5] == ["n1n_self", "n1p_self", "n1p", "n1n"]
    assert lines["xgin"][1:7] == ["inp", "inn", "n1p", "n1n", "n1p", "n1n"]
    assert lines["cw_n1p"][1:3] == ["n1p", "0"]


def test_probed_outputs_read_as_their_nodes(ladder):
    probed = FILTER.replace("xg32 n2p n2n outp outn", "xg32 n2p n2n g32_outp g32_outn")
    probed = probed.replace("cw_n1p", "vprobe_g32_p g32_outp outp 0\nvprobe_g32_n g32_outn outn dc 0\ncw_n1p")
    assert Ladder(probed).wiring == ladder.wiring
    lines = {line.split()[0]: line.split() for line in Ladder(probed).flattened([]).splitlines()}
    assert lines["xg32"][3:5] == ["filter_g32_outp", "filter_g32_outn"]
    assert lines["vprobe_g32_p"][1:] == ["filter_g32_outp", "outp", "0"]


def test_filter_source_other_than_a_probe_fails():
    with pytest.raises(BenchError, match="not a 0 V probe"):
        Ladder(FILTER.replace("cw_n1p", "vbad n1p n1n 0.1\ncw_n1p"))


def test_cell_fed_from_no_node_fails():
    with pytest.raises(BenchError, match="neither"):
        Ladder(FILTER.replace("xg21 n1p n1n", "xg21 n1p vbp"))


def test_filter_without_its_sense_ports_fails():
    with pytest.raises(BenchError, match="no port s3p, s3n"):
        Ladder(FILTER.replace(" s3p s3n vbp", " vbp"))


def test_filter_instance_puts_the_sense_lines_on_their_nodes(ladder):
    words = ladder.instance().split()
    assert words[0] == "xfilter" and words[-1] == "filter"
    assert words[9:15] == ["n1p", "n1n", "n2p", "n2n", "outp", "outn"]
    assert words[15:23] == ["vbp", "vbpt", "vbpc", "vbn", "vbnc", "vbt", "vbs", "cmr"] and words[-2] == "0"


def test_missing_filter_fails():
    with pytest.raises(BenchError, match="no subcircuit filter"):
        Ladder(FILTER.replace("filter", "ladder"))


# Ideal gm-C network

def test_bessel_prototype_cuts_off_at_4_mhz(ladder):
    assert network_cutoff(ladder.wiring, 2, [GM] * 6, BESSEL) == pytest.approx(4e6, rel=2e-3)


def test_cutoff_scales_with_gm_over_c(ladder):
    assert network_cutoff(ladder.wiring, 2, [2 * GM] * 6, BESSEL) == pytest.approx(8e6, rel=2e-3)
    assert network_cutoff(ladder.wiring, 2, [GM] * 6, [2 * c for c in BESSEL]) == pytest.approx(2e6, rel=2e-3)


def test_one_pole_with_its_own_load():
    wiring = [(("source", 1), (0, 1)), ((0, -1), (0, 1))]
    assert network_cutoff(wiring, 0, [GM, GM], [1e-12]) == pytest.approx(GM / (2 * math.pi * 1e-12), rel=2e-3)
    assert network_cutoff(wiring, 0, [GM, GM], [1e-12], conductance=[GM]) == pytest.approx(2 * GM / (2 * math.pi * 1e-12), rel=2e-3)


def test_cell_delay_raises_the_ladder_cutoff(ladder):
    plain = network_cutoff(ladder.wiring, 2, [GM] * 6, BESSEL)
    assert network_cutoff(ladder.wiring, 2, [GM] * 6, BESSEL, delay=2.5e-9) > 1.05 * plain
    assert network_cutoff(ladder.wiring, 2, [GM] * 6, BESSEL, delay=-2.5e-9) < 0.97 * plain


def test_network_refuses_missing_or_negative_values(ladder):
    with pytest.raises(MeasureError):
        network_cutoff(ladder.wiring, 2, [GM] * 5, BESSEL)
    with pytest.raises(MeasureError):
        network_cutoff(ladder.wiring, 2, [GM] * 6, [BESSEL[0], -BESSEL[1], BESSEL[2]])


# Split of the ratio

def test_split_parts_add_up_to_the_total():
    total, parts = split(4.4e6, 4.0e6, 3.8e6, 4.3e6, 4.35e6)
    assert total == pytest.approx(100 * math.log(1.1))
    assert sum(parts.values()) == pytest.approx(total)
    assert parts["capacitance"] == pytest.approx(100 * math.log(3.8 / 4.0))
    assert parts["delay"] == pytest.approx(100 * math.log(4.3 / 3.8))
    assert parts["common_mode"] == pytest.approx(100 * math.log(4.35 / 4.3))
    assert parts["rest"] == pytest.approx(100 * math.log(4.4 / 4.35))


def test_split_refuses_a_missing_cutoff():
    with pytest.raises(MeasureError):
        split(4.4e6, 0.0, 3.8e6, 4.3e6, 4.35e6)
    with pytest.raises(MeasureError):
        split(float("nan"), 4.0e6, 3.8e6, 4.3e6, 4.35e6)


def test_shares_follow_the_part_that_moves():
    delay = np.array([0.0, 1.0, 2.0, 3.0])
    flat = np.array([0.5, 0.5, 0.5, 0.5])
    result = shares(delay + flat, {"delay": delay, "rest": flat})
    assert result == pytest.approx({"delay": 1.0, "rest": 0.0})
    result = shares(delay + flat, {"rest": delay, "delay": flat})
    assert result == pytest.approx({"rest": 1.0, "delay": 0.0})


def test_shares_sum_to_one():
    rng = np.random.default_rng(3)
    parts = {name: rng.normal(size=9) for name in ("a", "b", "c")}
    assert sum(shares(sum(parts.values()), parts).values()) == pytest.approx(1.0)


def test_shares_refuse_a_constant_total():
    with pytest.raises(MeasureError):
        shares([1.0, 1.0], {"a": [1.0, 1.0]})


# Models

def test_header_picks_the_passives_and_process():
    text = header("ff", 1.98, 85, "high")
    assert "parameters_fet_ff.spice" in text and "corners/ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp 85" in text and ".param vdd=1.98" in text and "MC_MM_SWITCH=0" in text
    typical = header("tt", 1.8, 27, "typ")
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_header_refuses_unknown_passives():
    with pytest.raises(KeyError):
        header("tt", 1.8, 27, "nominal")
