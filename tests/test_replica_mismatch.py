import numpy as np
import pytest

from powtune.measure import MeasureError
from powtune.replica_mismatch import (
    BenchError, cell_sigma_pct, check_draws, devices, group_of, ratio_pct, read_printed, rewritten, subcircuits, wire)

NETLIST = """** sch_path: gm_cell.sch
.subckt gm_cell inp inn outp outn vdd vss
*.ipin inp
XM1A fp inp sp sp sky130_fd_pr__pfet_01v8 L=0.15 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XM10A fn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=200 nf=8 mult=1 m=1
XRP1 sp t5p vss sky130_fd_pr__res_high_po W=2 L=2
XMS1[2] s1[2] g s1[1] a sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=1 mult=1 m=1
XCC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
CW1 sp vss 10f m=1
.ends
.subckt bias_gen ibias vdd vss
XMR1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 mult=1 m=1
.ends
"""


# Device groups

@pytest.mark.parametrize("name, group", [
    ("XM1A", "pair"), ("XM2B", "pair"), ("XM10B", "sinks"), ("XM9A", "sinks"),
    ("XM11", "cascodes"), ("XM12", "cascodes"), ("XM15", "top"), ("XM18", "top"),
    ("XMS23", "switches"), ("XMD4", "switches"), ("XRP6", "strings"), ("XR8", "strings"),
    ("XM6", "tune_copies"), ("XM8", "tune_copies"), ("XM3A", "injection"), ("XM5B", "injection"),
    ("XMC110", "cmfb"), ("XMC3", "cmfb"), ("XMF4", "cmfb"), ("XMA", "cmfb"), ("XMB", "cmfb"),
    ("XMTA", "cmfb"), ("XML2", "cmfb"), ("XCC1", "cmfb"), ("XCC2", "cmfb"),
    ("xm1a", "pair"), ("XM1[2]", "pair"), ("XM10[1]", "sinks"), ("XMS5[3]", "switches"), ("XMD[4]", "switches"),
])
def test_group_by_prefix(name, group):
    assert group_of(name) == group


@pytest.mark.parametrize("name", ["XQ1", "XM13", "XM19", "XC1", "XM"])
def test_device_in_no_group_fails(name):
    with pytest.raises(BenchError, match="no device group"):
        group_of(name)


# Instances wired by port name

def test_wire_takes_port_names_and_grounds_vss():
    line = wire("xcell0", ".subckt gm_cell inp inn outp outn cmp cmn vbp cmr vdd vss", {"inp": "inp0", "cmp": "outp0"})
    assert line == "xcell0 inp0 inn outp outn outp0 cmn vbp cmr vdd 0 gm_cell"


def test_wire_keeps_the_port_order():
    line = wire("xbias", ".subckt bias_gen vss vdd ibias")
    assert line == "xbias 0 vdd ibias bias_gen"


# Ratio of the replica to the filter cells

def test_ratio_of_a_replica_one_percent_high():
    assert ratio_pct([101, 100, 100, 100, 100, 100, 100]) == pytest.approx(1.0, abs=1e-9)


def test_ratio_sign_follows_the_replica():
    assert ratio_pct([98, 100, 100, 100, 100, 100, 100]) == pytest.approx(-2.0, abs=1e-9)
    assert ratio_pct([100, 98, 98, 98, 98, 98, 98]) == pytest.approx(100 / 98 * 100 - 100, abs=1e-9)


def test_ratio_takes_the_mean_of_the_filter_cells_in_any_order():
    cells = [100, 97, 103, 99, 101, 102, 98]
    assert ratio_pct(cells) == pytest.approx(0.0, abs=1e-9)
    assert ratio_pct([100] + cells[:0:-1]) == pytest.approx(0.0, abs=1e-9)
    assert ratio_pct([100, 90, 100, 100, 100, 100, 100]) == pytest.approx(100 * (600 / 590 - 1), abs=1e-9)


@pytest.mark.parametrize("gm", [[100] * 6, [100] * 8, [100, 100, 0, 100, 100, 100, 100], [100, float("nan")] + [100] * 5])
def test_ratio_refuses_a_wrong_set_of_cells(gm):
    with pytest.raises(MeasureError):
        ratio_pct(gm)


# Spread of the filter cells about their own mean

def test_cell_sigma_of_two_cells_one_percent_apart():
    # six cells at 101, 99 and four at 100: sample deviation sqrt(2/5) %, over c4(6)
    assert cell_sigma_pct([100, 101, 99, 100, 100, 100, 100]) == pytest.approx((2 / 5) ** 0.5 / 0.9515, rel=1e-9)


def test_cell_sigma_leaves_the_replica_out_and_scales_with_the_spread():
    cells = [101, 99, 100, 100, 100, 100]
    assert cell_sigma_pct([140] + cells) == pytest.approx(cell_sigma_pct([60] + cells), rel=1e-12)
    wider = [102, 98, 100, 100, 100, 100]
    assert cell_sigma_pct([100] + wider) == pytest.approx(2 * cell_sigma_pct([100] + cells), rel=1e-9)


def test_cell_sigma_is_relative_and_takes_any_order():
    cells = [103, 97, 101, 99, 100, 102]
    assert cell_sigma_pct([1] + cells) == pytest.approx(cell_sigma_pct([2] + [2 * c for c in cells]), rel=1e-12)
    assert cell_sigma_pct([1] + cells[::-1]) == pytest.approx(cell_sigma_pct([1] + cells), rel=1e-12)
    assert cell_sigma_pct([100] * 7) == 0


@pytest.mark.parametrize("gm", [[100] * 6, [100] * 8, [100, 100, 0, 100, 100, 100, 100], [100, 100, float("inf")] + [100] * 4])
def test_cell_sigma_refuses_a_wrong_set_of_cells(gm):
    with pytest.raises(MeasureError):
        cell_sigma_pct(gm)


# Netlist and the mismatch switch

def test_subcircuits_join_continuation_lines():
    cells = subcircuits(NETLIST)
    assert sorted(cells) == ["bias_gen", "gm_cell"]
    assert "mult=1 m=1" in cells["gm_cell"][1]
    assert [name for name, _ in devices(cells["gm_cell"], "gm_cell")] == ["xm1a", "xm10a", "xrp1", "xms1[2]", "xcc1"]


def test_subcircuit_without_ends_fails():
    with pytest.raises(BenchError, match="no .ends"):
        subcircuits(".subckt gm_cell a b\nXM1A a b a a sky130_fd_pr__pfet_01v8 L=1 W=1\n")


def test_unknown_model_fails():
    cells = subcircuits(".subckt gm_cell a b\nXM1A a b a a sky130_fd_pr__pfet_01v8_lvt L=1 W=1\n.ends\n")
    with pytest.raises(BenchError, match="can't switch off"):
        devices(cells["gm_cell"], "gm_cell")


def test_rewrite_switches_off_only_the_devices_outside():
    text = rewritten(subcircuits(NETLIST), {"pair"})
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in ("X", "x")}
    assert "mult=1 " in lines["xm1a"]
    assert "mult=1e12" in lines["xm10a"] and "mult=1 " not in lines["xm10a"]
    assert lines["xrp1"].endswith("mult=1e12")
    assert "mult=1e12" in lines["xcc1"] and "mult=1e12" in lines["xmr1"]
    assert "m=1" in lines["xm10a"]
    assert lines["xms1_2_"].split()[1:4] == ["s1[2]", "g", "s1[1]"] and "mult=1e12" in lines["xms1_2_"].split()[-2:]


def test_rewrite_refuses_names_that_clash_once_plain():
    text = NETLIST.replace("XRP1 sp t5p", "XMS1_2_ sp t5p")
    with pytest.raises(BenchError, match="two instances"):
        rewritten(subcircuits(text), {"pair"})


def test_rewrite_keeps_the_shared_cells_on_when_asked():
    text = rewritten(subcircuits(NETLIST), {"shared"})
    lines = {line.split()[0]: line for line in text.splitlines() if line[:1] in ("X", "x")}
    assert "mult=1 " in lines["xmr1"] and "mult=1e12" in lines["xm1a"]


# Draws of the split run against the full and nominal runs

def test_draws_that_follow_the_split_pass():
    full, nominal = np.array([1.0, 2.0, 3.0]), np.array([1.5, 2.5, 3.5])
    assert len(check_draws(np.array([1.0, 2.5, 3.5]), full, nominal, np.array([True, False, False]))) == 0


def test_draws_that_moved_are_found():
    full, nominal = np.array([1.0, 2.0, 3.0]), np.array([1.5, 2.5, 3.5])
    inside = np.array([True, False, False])
    assert list(check_draws(np.array([1.5, 2.5, 3.5]), full, nominal, inside)) == [0]
    assert list(check_draws(np.array([1.0, 2.0, 3.5]), full, nominal, inside)) == [1]


# Vectors printed by ngspice

def test_read_printed_with_and_without_a_scale(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text("  * deck\n-----\nIndex   frequency       gm\n-----\n"
                    "0\t1.0e+04\t1.1e-04\t\n1\t\t\t\t\t1.2e-04\t\n2\t1.3e-04\t\n")
    assert list(read_printed(path, 3)) == [1.1e-4, 1.2e-4, 1.3e-4]


def test_read_printed_refuses_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_printed(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0\t1.0e-4\n1\tabc\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_printed(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("0\t1.0e-4\n")
    with pytest.raises(MeasureError, match="expected 2"):
        read_printed(short, 2)


def test_draws_in_farads_are_told_apart():
    full, nominal = np.array([3.34366e-13]), np.array([3.34362e-13])
    assert list(check_draws(nominal, full, nominal, np.array([True]))) == [0]
    assert len(check_draws(full, full, nominal, np.array([True]))) == 0
