import math

import numpy as np
import pytest

from powtune.measure import (MeasureError, average, cutoff_hz, group_delay_s, group_delay_variation_s,
                             integrated_noise, minimum, read_record, read_table, thd_db, transconductance, worst)


def bessel3(freq, fc):
    s = 1j * 2 * np.pi * freq / (2 * np.pi * fc / 1.7557)
    return 15 / (s ** 3 + 6 * s ** 2 + 15 * s + 15)


# Cutoff

def test_cutoff_of_first_order_pole():
    freq = np.logspace(3, 9, 1201)
    assert cutoff_hz(freq, 1 / (1 + 1j * freq / 4e6)) == pytest.approx(4e6, rel=2e-3)


def test_cutoff_of_bessel_ladder_prototype():
    freq = np.logspace(4, 8, 401)
    assert cutoff_hz(freq, bessel3(freq, 4e6)) == pytest.approx(4e6, rel=2e-3)


def test_cutoff_ignores_gain_scale():
    freq = np.logspace(4, 8, 401)
    assert cutoff_hz(freq, 0.5 * np.abs(bessel3(freq, 2e6))) == pytest.approx(2e6, rel=2e-3)


def test_cutoff_refuses_a_rising_response():
    freq = np.logspace(3, 9, 601)
    highpass = (1j * freq / 4e6) / (1 + 1j * freq / 4e6)
    with pytest.raises(MeasureError, match="no low-pass"):
        cutoff_hz(freq, highpass)


def test_cutoff_refuses_a_flat_response():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff_hz(freq, np.ones(31))


def test_cutoff_refuses_unsorted_frequencies():
    freq = np.logspace(3, 9, 61)[::-1]
    with pytest.raises(MeasureError, match="increasing"):
        cutoff_hz(freq, 1 / (1 + 1j * freq / 4e6))


# THD

def distorted(time, second, third, offset=0.2):
    phase = 2 * np.pi * 200e3 * time
    return offset + 0.3 * np.sin(phase) + second * 0.3 * np.sin(2 * phase + 0.4) + third * 0.3 * np.cos(3 * phase)


def uneven_time(end, count, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0], np.cumsum(steps)]) * end / np.sum(steps)


def test_thd_of_known_harmonics():
    time = uneven_time(12e-6, 40000)
    expected = 10 * math.log10(0.01 ** 2 + 0.003 ** 2)
    assert thd_db(time, distorted(time, 0.01, 0.003), 200e3, 2) == pytest.approx(expected, abs=0.1)


def test_thd_sees_a_doubled_harmonic():
    time = uneven_time(12e-6, 40000)
    low = thd_db(time, distorted(time, 0.005, 0), 200e3, 2)
    high = thd_db(time, distorted(time, 0.010, 0), 200e3, 2)
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_thd_of_clean_sine_is_very_low():
    time = np.linspace(0, 10e-6, 20001)
    assert thd_db(time, distorted(time, 0, 0), 200e3, 2) < -80


def test_thd_refuses_short_record():
    time = np.linspace(0, 4e-6, 1001)
    with pytest.raises(MeasureError, match="shorter"):
        thd_db(time, distorted(time, 0.01, 0), 200e3, 1)


def test_thd_refuses_nan():
    time = np.linspace(0, 10e-6, 1001)
    signal = distorted(time, 0.01, 0)
    signal[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        thd_db(time, signal, 200e3, 2)


def test_thd_window_from_start():
    time = uneven_time(30e-6, 90000)
    signal = np.where(time < 15e-6, distorted(time, 0.01, 0.003), distorted(time, 0.1, 0))
    expected = 10 * math.log10(0.01 ** 2 + 0.003 ** 2)
    assert thd_db(time, signal, 200e3, 2, start=4e-6) == pytest.approx(expected, abs=0.1)
    assert thd_db(time, signal, 200e3, 2) == pytest.approx(-20, abs=0.1)


def test_thd_refuses_window_past_the_record():
    time = np.linspace(0, 20e-6, 20001)
    with pytest.raises(MeasureError, match="outside the record"):
        thd_db(time, distorted(time, 0.01, 0), 200e3, 2, start=11e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        thd_db(time, distorted(time, 0.01, 0), 200e3, 2, start=-1e-6)


# Group delay

def test_group_delay_of_first_order_pole():
    freq = np.logspace(4, 8, 201)
    tau = 40e-9
    omega = 2 * np.pi * freq
    expected = tau / (1 + (omega * tau) ** 2)
    assert group_delay_s(freq, 1 / (1 + 1j * omega * tau)) == pytest.approx(expected, rel=5e-3)


def test_group_delay_sign_of_a_lead():
    freq = np.logspace(4, 7, 151)
    assert group_delay_s(freq, np.exp(2j * np.pi * freq * 30e-9)) == pytest.approx(np.full(151, -30e-9), rel=1e-6)


def test_group_delay_unwraps_past_180_degrees():
    # 100 ns of pure delay turns the phase through -180 degrees at 5 MHz and keeps going
    freq = np.linspace(1e5, 30e6, 3000)
    response = 0.5 * np.exp(-2j * np.pi * freq * 100e-9)
    assert group_delay_s(freq, response) == pytest.approx(np.full(3000, 100e-9), rel=1e-6)
    assert group_delay_variation_s(freq, response, 20e6) < 1e-15


def test_group_delay_variation_of_bessel_prototype():
    freq = np.logspace(4, 8, 201)
    assert group_delay_variation_s(freq, bessel3(freq, 4e6), 3e6) == pytest.approx(1.12e-9, abs=0.02e-9)


def test_group_delay_variation_scales_with_cutoff():
    freq = np.logspace(4, 8, 201)
    slow = group_delay_variation_s(freq, bessel3(freq, 2e6), 1.5e6)
    fast = group_delay_variation_s(freq, bessel3(freq, 4e6), 3e6)
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_group_delay_variation_of_first_order_pole():
    freq = np.logspace(4, 8, 201)
    tau = 40e-9
    omega_high = 2 * np.pi * 3e6
    expected = tau / (1 + (2 * np.pi * 1e4 * tau) ** 2) - tau / (1 + (omega_high * tau) ** 2)
    value = group_delay_variation_s(freq, 1 / (1 + 2j * np.pi * freq * tau), 3e6)
    assert value == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("freq, response, message", [
    (np.logspace(4, 8, 2), np.ones(2, dtype=complex), "three points"),
    (np.logspace(4, 8, 41), np.ones(40, dtype=complex), "match"),
    (np.logspace(4, 8, 41), np.ones(41), "complex"),
    (np.logspace(8, 4, 41), np.ones(41, dtype=complex), "increasing"),
    (np.logspace(4, 8, 41), np.where(np.arange(41) == 7, np.nan, 1).astype(complex), "finite"),
    (np.logspace(4, 8, 41), np.where(np.arange(41) == 7, 0, 1).astype(complex), "nonzero"),
    (np.logspace(4, 8, 41), np.where(np.arange(41) == 7, -1, 1).astype(complex), "jumps"),
])
def test_group_delay_refuses_garbled_input(freq, response, message):
    with pytest.raises(MeasureError, match=message):
        group_delay_s(freq, response)


def test_group_delay_variation_refuses_a_short_sweep():
    freq = np.logspace(4, 6, 101)
    with pytest.raises(MeasureError, match="not up to"):
        group_delay_variation_s(freq, bessel3(freq, 4e6), 3e6)
    freq = np.logspace(6.45, 8, 101)
    with pytest.raises(MeasureError, match="fewer than three"):
        group_delay_variation_s(freq, bessel3(freq, 4e6), 3e6)


# Integrated noise

def test_noise_of_flat_density():
    freq = np.logspace(2, 8, 601)
    value = integrated_noise(freq, np.full(601, 100e-9), 1e3, 4e6)
    assert value == pytest.approx(100e-9 * math.sqrt(4e6 - 1e3), rel=1e-6)


def test_noise_of_flicker_density():
    freq = np.logspace(2, 8, 6001)
    value = integrated_noise(freq, np.sqrt(1e-12 / freq), 1e3, 4e6)
    assert value == pytest.approx(math.sqrt(1e-12 * math.log(4e6 / 1e3)), rel=1e-3)


def test_noise_band_edges_count():
    freq = np.logspace(2, 8, 601)
    wide = integrated_noise(freq, np.full(601, 1e-7), 1e3, 4e6)
    narrow = integrated_noise(freq, np.full(601, 1e-7), 1e3, 1e6)
    assert wide / narrow == pytest.approx(math.sqrt((4e6 - 1e3) / (1e6 - 1e3)), rel=1e-6)


def test_noise_refuses_band_outside_spectrum():
    freq = np.logspace(4, 8, 41)
    with pytest.raises(MeasureError, match="covers"):
        integrated_noise(freq, np.full(41, 1e-8), 1e3, 4e6)


def test_noise_refuses_negative_density():
    freq = np.logspace(2, 8, 61)
    density = np.full(61, 1e-8)
    density[3] = -1e-8
    with pytest.raises(MeasureError, match="non-negative"):
        integrated_noise(freq, density, 1e3, 4e6)


# Average over an interval

def test_average_of_a_ramp_on_an_uneven_grid():
    # Dense points late in the interval would pull a plain mean towards the end
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(1.01e-6, 2e-6, 1000)])
    assert average(time, 3 + time * 1e6, 0, 2e-6) == pytest.approx(4, rel=1e-6)


def test_average_of_a_sine_over_whole_periods():
    time = np.linspace(0, 10e-6, 20001)
    signal = 0.45 + 0.15 * np.sin(2 * np.pi * 200e3 * time)
    assert average(time, signal, 2.5e-6, 7.5e-6) == pytest.approx(0.45, abs=1e-6)


def test_average_interpolates_the_interval_ends():
    time = np.array([0, 1, 2, 3])
    signal = np.array([0, 0, 2, 2])
    assert average(time, signal, 0.5, 2.5) == pytest.approx(1.0)
    assert average(time, signal, 1.5, 2.5) == pytest.approx(1.75)


@pytest.mark.parametrize("start, stop, message", [
    (2e-6, 1e-6, "empty"),
    (1e-6, 1e-6, "empty"),
    (-1e-6, 1e-6, "covers"),
    (1e-6, 3e-6, "covers"),
])
def test_average_refuses_a_bad_interval(start, stop, message):
    time = np.linspace(0, 2e-6, 101)
    with pytest.raises(MeasureError, match=message):
        average(time, np.ones_like(time), start, stop)


def test_average_refuses_garbled_input():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="finite"):
        average(time, np.where(time > 0.5, np.nan, 1.0), 0, 1)
    with pytest.raises(MeasureError, match="increasing"):
        average(time[::-1], np.ones(11), 0, 1)
    with pytest.raises(MeasureError, match="match"):
        average(time, np.ones(10), 0, 1)


# Least value in a window

def starved(time, peak):
    """A cascode current of 60 uA less a signal current of the given peak at 200 kHz."""
    return 60e-6 - peak * np.sin(2 * np.pi * 200e3 * time)


def test_minimum_of_a_sine_is_its_trough():
    time = uneven_time(10e-6, 4000)
    assert minimum(time, starved(time, 46e-6), 0, 10e-6) == pytest.approx(14e-6, abs=0.05e-6)


def test_minimum_takes_the_starved_column_in_both_orders():
    time = uneven_time(10e-6, 4000)
    deep, shallow = starved(time, 50e-6), starved(time, 40e-6)
    assert minimum(time, np.column_stack([deep, shallow]), 0, 10e-6) == pytest.approx(10e-6, abs=0.05e-6)
    assert minimum(time, np.column_stack([shallow, deep]), 0, 10e-6) == pytest.approx(10e-6, abs=0.05e-6)


def test_minimum_keeps_to_its_window():
    time = np.linspace(0, 4, 5)
    values = np.array([0.0, 4.0, 6.0, 8.0, 3.0])
    assert minimum(time, values, 1.5, 3.5) == pytest.approx(5.0)
    assert minimum(time, values, 0.5, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("values, start, stop, message", [
    (np.ones(11), 0.8, 0.2, "empty"),
    (np.ones(11), -0.1, 0.5, "covers"),
    (np.ones(10), 0, 1, "one row"),
    (np.where(np.arange(11) == 4, np.nan, 1.0), 0, 1, "finite"),
])
def test_minimum_refuses_garbled_input(values, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        minimum(np.linspace(0, 1, 11), values, start, stop)


# In-place transconductance

# Six cells wired as the ladder: input and output of each as a signed node (0 is the source)
WIRING = [((0, 1), (1, 1)), ((1, -1), (1, 1)), ((2, -1), (1, 1)), ((1, 1), (2, 1)), ((3, -1), (2, 1)), ((2, 1), (3, 1))]
GM_CELLS = np.array([135.0, 136.0, 134.0, 135.5, 133.8, 136.2]) * 1e-6
Y_CELLS = np.array([0.80, 0.82, 0.78, 0.81, 0.79, 0.80]) * 1e-6


def excited(nodes):
    """Output current, input and output voltage of each cell for the node voltages of two runs."""
    nodes = np.asarray(nodes, dtype=complex)
    drive = np.column_stack([sign * nodes[:, node] for (node, sign), _ in WIRING])
    output = np.column_stack([sign * nodes[:, node] for _, (node, sign) in WIRING])
    return drive * GM_CELLS - output * Y_CELLS, drive, output


def test_transconductance_separates_gm_from_output_admittance():
    # From the source, N2 lags little; from a current into N3, N2 swings against N3
    current, drive, output = excited([[1, 0.98 - 0.01j, 0.004 + 0.008j, 0.97 - 0.02j],
                                      [0, -0.9 + 0.05j, 1.0, -1.1 + 0.1j]])
    gm = transconductance(current, drive, output)
    assert gm[[0, 2, 3, 4, 5]] == pytest.approx(GM_CELLS[[0, 2, 3, 4, 5]], rel=1e-9)
    # The terminating cell is left with the spread of y about its mean
    assert gm[1] == pytest.approx(GM_CELLS[1], abs=0.03e-6)


def test_transconductance_sees_a_cell_off_by_two_percent():
    current, drive, output = excited([[1, 0.98, 0.006 + 0.008j, 0.97], [0, -0.9, 1.0, -1.1]])
    current[:, 3] *= 1.02
    drive_only = transconductance(current, drive, output)
    assert drive_only[3] / GM_CELLS[3] == pytest.approx(1.02, abs=0.002)


@pytest.mark.parametrize("change, message", [
    (lambda c, d, o: (c[:, :5], d, o), "two rows"),
    (lambda c, d, o: (c, np.where(d == d[0, 2], np.nan, d), o), "finite"),
    (lambda c, d, o: (c, d * [[1], [0]], o * [[1], [0]]), "neither"),
    (lambda c, d, o: (c, np.vstack([d[0], d[0]]), np.vstack([o[0], o[0]])), "separate"),
])
def test_transconductance_refuses_garbled_input(change, message):
    arrays = excited([[1, 0.98, 0.006 + 0.008j, 0.97], [0, -0.9, 1.0, -1.1]])
    with pytest.raises(MeasureError, match=message):
        transconductance(*change(*arrays))


def test_transconductance_needs_a_cell_besides_the_terminating_one():
    current, drive, output = excited([[1, 0.98, 0.006, 0.97], [0, -0.9, 1.0, -1.1]])
    with pytest.raises(MeasureError, match="no output admittance"):
        transconductance(current[:, [1]], drive[:, [1]], output[:, [1]])


# Worst of a set

def test_worst_in_both_orders():
    assert worst([0.02, -0.07, 0.05]) == -0.07
    assert worst([0.05, -0.07, 0.02]) == -0.07
    assert worst([-0.01, 0.03]) == 0.03
    assert worst([0.03, -0.01]) == 0.03


def test_worst_refuses_empty():
    with pytest.raises(MeasureError):
        worst([])


# Reading ngspice's tables

def test_read_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e3  2.0 \n 2.0e3 1.5\n")
    assert read_table(path, 2).tolist() == [[1e3, 2.0], [2e3, 1.5]]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text, message", [
    ("1 2\n3\n", "columns"),
    ("1 2\n3 abc\n", "not a number"),
    ("1 2\n3 nan\n", "not finite"),
    ("\n\n", "no data"),
])
def test_read_table_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path, 2)


def test_record_keeps_the_last_row_of_a_printed_time(tmp_path):
    path = tmp_path / "vcm.txt"
    path.write_text("0 0.44\n1e-9 0.45\n1e-9 0.4500001\n1e-9 0.4500002\n2e-9 0.46\n")
    table = read_record(path, 2)
    assert table[:, 0].tolist() == [0, 1e-9, 2e-9]
    assert table[1, 1] == 0.4500002


def test_record_needs_one_time_in_each_row(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.1 2e-9 0.2\n")
    with pytest.raises(MeasureError):
        read_record(path, 4)
