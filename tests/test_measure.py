import math

import numpy as np
import pytest

from powtune.measure import MeasureError, cutoff_hz, integrated_noise, read_table, thd_db, worst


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
