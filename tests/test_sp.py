# ==============================================================================
# tests/test_sp.py  --  known answers for the Touchstone figures
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, assert_fails, figure, figures, ngspice, run_module, spice_environment, write_s2p

# the sp bench's sweep: 200 points a decade from 1 MHz to 100 GHz
FREQ = np.logspace(6, 11, 1001)
ZERO = np.zeros(FREQ.shape)


def sp(path, *extra):
    return run_module("sp", path, *extra)


# ------------------------------------------------------------------------------
# Gain, bandwidth and port order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("s21, expected", [(0.5, -6.0206), (2.0, 6.0206)])
def test_flat_gain_both_signs(tmp_path, s21, expected):
    process = sp(write_s2p(tmp_path / "flat.s2p", FREQ, ZERO, s21, 0.05, ZERO))
    assert figure(process, "s21_1g_db") == pytest.approx(expected, abs=0.01)
    assert figure(process, "s21_flat_db") == pytest.approx(0, abs=1e-3)

    # never 3 dB down: the sweep end, printed as a lower bound
    assert figure(process, "bw3db_ghz") == pytest.approx(100)
    assert "lower bound" in process.stdout


def test_passband_extremes(tmp_path):
    # a 2 dB ripple inside 50 MHz to 35 GHz, and larger values a grid step or more outside that band
    s21_db = 10 + np.where((FREQ >= 45e6) & (FREQ <= 37e9), np.sin(2 * np.pi * FREQ / 20e9), 5.0)
    s21_db[FREQ < 45e6] = 3.0
    process = sp(write_s2p(tmp_path / "ripple.s2p", FREQ, ZERO, 10 ** (s21_db / 20), 0.01, ZERO))
    assert figure(process, "s21_band_min_db") == pytest.approx(9.0, abs=0.01)
    assert figure(process, "s21_band_max_db") == pytest.approx(11.0, abs=0.01)
    assert figure(process, "s21_flat_db") == pytest.approx(2.0, abs=0.02)


def test_single_pole_bandwidth(tmp_path):
    pole = 40e9
    s21 = 0.5 / (1 + 1j * FREQ / pole)
    process = sp(write_s2p(tmp_path / "pole.s2p", FREQ, ZERO, s21, 0.01, ZERO))

    # |S21|^2 falls to half its 1 GHz value where 1 + (f/fp)^2 = 10^0.3 (1 + (1 GHz/fp)^2)
    exact = pole * math.sqrt(10 ** 0.3 * (1 + (1e9 / pole) ** 2) - 1)
    assert figure(process, "bw3db_ghz") == pytest.approx(exact / 1e9, rel=0.01)
    assert figure(process, "s21_1g_db") == pytest.approx(20 * math.log10(0.5 / math.hypot(1, 1e9 / pole)), abs=0.01)
    assert "lower bound" not in process.stdout


# ------------------------------------------------------------------------------
# Low-frequency corner
# ------------------------------------------------------------------------------

def high_pass(freq, corner, gain=2.0):
    return gain * (1j * freq / corner) / (1 + 1j * freq / corner)


def exact_low_corner(corner):
    # |S21|^2 is half its 10 GHz value where (f/fc)^2 / (1 + (f/fc)^2) = 0.5 (10 GHz/fc)^2 / (1 + (10 GHz/fc)^2)
    ratio = 0.5 * (10e9 / corner) ** 2 / (1 + (10e9 / corner) ** 2)
    return corner * math.sqrt(ratio / (1 - ratio))


@pytest.mark.parametrize("corner", [20e6, 40e6])
def test_low_corner_first_order(tmp_path, corner):
    process = sp(write_s2p(tmp_path / "highpass.s2p", FREQ, ZERO, high_pass(FREQ, corner), 0.01, ZERO))
    assert figure(process, "f_low_mhz") == pytest.approx(exact_low_corner(corner) / 1e6, rel=0.01)
    assert "upper bound" not in process.stdout


def test_low_corner_first_fall_from_above(tmp_path):
    # 4 dB down from 150 to 300 MHz, back to full gain below 150 MHz: the search stops at 300 MHz
    s21 = np.where((FREQ > 150e6) & (FREQ < 300e6), 2.0 * 10 ** (-4 / 20), 2.0)
    process = sp(write_s2p(tmp_path / "dip.s2p", FREQ, ZERO, s21, 0.01, ZERO))
    assert 290 < figure(process, "f_low_mhz") <= 300


def test_low_corner_upper_bound(tmp_path):
    # a rise at the low end is not a fall: f_low is the sweep start, marked as a bound
    s21 = 2.0 * (1 + 1e6 / (FREQ + 1e6))
    process = sp(write_s2p(tmp_path / "rise.s2p", FREQ, ZERO, s21, 0.01, ZERO))
    assert figure(process, "f_low_mhz") == pytest.approx(1.0, rel=1e-4)
    assert "upper bound" in process.stdout
    assert figure(process, "s21_band_max_db") > figure(process, "s21_band_min_db") + 0.1


def test_low_band_missing(tmp_path):
    # a sweep from 0.1 GHz cannot give the passband from 50 MHz
    freq = np.logspace(8, 11, 601)
    assert_fails(sp(write_s2p(tmp_path / "noband.s2p", freq, 0, high_pass(freq, 20e6), 0.01, 0)), "sweep")


def test_port_order(tmp_path):
    # |S21| = 2, |S12| = 0.1, |S11| = 0.3, |S22| = 0.1; the swapped file trades them
    forward = sp(write_s2p(tmp_path / "forward.s2p", FREQ, 0.3, 2.0, 0.1, 0.1j))
    reverse = sp(write_s2p(tmp_path / "reverse.s2p", FREQ, 0.1j, 0.1, 2.0, 0.3))
    assert figure(forward, "s21_1g_db") == pytest.approx(6.0206, abs=0.01)
    assert figure(reverse, "s21_1g_db") == pytest.approx(-20.0, abs=0.01)
    assert figure(forward, "s11_max_db") == pytest.approx(-10.458, abs=0.01)
    assert figure(forward, "s22_max_db") == pytest.approx(-20.0, abs=0.01)
    assert figure(reverse, "s11_max_db") == pytest.approx(-20.0, abs=0.01)
    assert figure(reverse, "s22_max_db") == pytest.approx(-10.458, abs=0.01)


def test_group_delay_10ps(tmp_path):
    s21 = 0.5 * np.exp(-2j * np.pi * FREQ * 10e-12)
    process = sp(write_s2p(tmp_path / "delay.s2p", FREQ, ZERO, s21, 0.01, ZERO))
    assert figure(process, "gd_mean_ps") == pytest.approx(10.0, abs=0.05)
    assert figure(process, "gd_dev_ps") < 0.05


def test_group_delay_deviation(tmp_path):
    # 10 ps below 15 GHz and 14 ps above: mean over 1..30 GHz is 12 ps, deviation 2 ps
    delay = np.where(FREQ < 15e9, 10e-12, 14e-12)
    phase = -2 * np.pi * np.concatenate(([0], np.cumsum(np.diff(FREQ) * (delay[1:] + delay[:-1]) / 2)))
    process = sp(write_s2p(tmp_path / "step.s2p", FREQ, ZERO, 0.5 * np.exp(1j * phase), 0.01, ZERO))
    assert figure(process, "gd_mean_ps") == pytest.approx(12.0, abs=0.1)
    assert figure(process, "gd_dev_ps") == pytest.approx(2.0, abs=0.1)


# ------------------------------------------------------------------------------
# Match and stability: the worst point inside the band
# ------------------------------------------------------------------------------

def at(freq):
    return np.argmin(np.abs(FREQ - freq))


def test_match_band(tmp_path):
    s11 = np.full(FREQ.shape, 0.1)
    s11[at(20e9)] = 0.2          # worst inside 1..30 GHz
    s11[at(50e9)] = 0.9          # larger, but outside
    s22 = np.full(FREQ.shape, 0.05)
    s22[at(10e9)] = 0.15
    s22[at(0.5e9)] = 0.3         # below 1 GHz, outside
    process = sp(write_s2p(tmp_path / "match.s2p", FREQ, s11, 2.0, 0.01, s22))
    assert figure(process, "s11_max_db") == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert figure(process, "s22_max_db") == pytest.approx(20 * math.log10(0.15), abs=0.01)


# By hand, S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0.1: D = 0.1 - 0.2 = -0.1,
# mu  = (1 - 0.25) / (|0.2 + 0.1 * 0.5| + 0.2) = 0.75 / 0.45 = 1.66667 and
# mu' = (1 - 0.04) / (|0.5 + 0.1 * 0.2| + 0.2) = 0.96 / 0.72 = 1.33333.
# With S11 = 0.7 at one point: D = -0.06, mu = 0.51 / (0.242 + 0.2) = 1.15385.
MU = 0.75 / 0.45
MU_PRIME = 0.96 / 0.72
MU_WORST = 0.51 / 0.442


def test_mu_both_orders(tmp_path):
    forward = sp(write_s2p(tmp_path / "forward.s2p", FREQ, 0.5, 2.0, 0.1, 0.2))
    reverse = sp(write_s2p(tmp_path / "reverse.s2p", FREQ, 0.2, 0.1, 2.0, 0.5))
    for name in ("mu_min", "mu_0g1", "mu_100g"):
        assert figure(forward, name) == pytest.approx(MU, abs=1e-4)
        assert figure(reverse, name) == pytest.approx(MU_PRIME, abs=1e-4)


@pytest.mark.parametrize("worst", [50e9, 0.1e9])
def test_mu_worst_point(tmp_path, worst):
    # a wider sweep, with a still worse point at 105 GHz outside the band
    freq = np.concatenate((np.logspace(6, 8, 201)[:-1], np.linspace(0.1e9, 110e9, 2200)))
    s11 = np.full(freq.shape, 0.5)
    s11[np.argmin(np.abs(freq - worst))] = 0.7
    s11[np.argmin(np.abs(freq - 105e9))] = 0.95
    process = sp(write_s2p(tmp_path / "worst.s2p", freq, s11, 2.0, 0.1, 0.2))
    assert figure(process, "mu_min") == pytest.approx(MU_WORST, abs=1e-4)
    assert figure(process, "mu_0g1") == pytest.approx(MU_WORST if worst == 0.1e9 else MU, abs=1e-4)
    assert figure(process, "mu_100g") == pytest.approx(MU, abs=1e-4)


# ------------------------------------------------------------------------------
# A real file from ngspice
# ------------------------------------------------------------------------------

def test_ngspice_resistor_network(tmp_path):
    # 50 ohm in series, 200 ohm to ground at port 2: port 1 sees 90 ohm and port 2 sees
    # 66.7 ohm, so S11 = 2/7, S22 = 1/7, S21 = S12 = 4/7 and mu = 0.918367 / 0.551020
    shutil.copy(CASES / "resistor_twoport.sp", tmp_path)
    ngspice("resistor_twoport.sp", tmp_path, spice_environment(tmp_path))
    process = sp(tmp_path / "resistor.s2p")
    assert figure(process, "s21_1g_db") == pytest.approx(20 * math.log10(4 / 7), abs=0.01)
    assert figure(process, "s11_max_db") == pytest.approx(20 * math.log10(2 / 7), abs=0.01)
    assert figure(process, "s22_max_db") == pytest.approx(20 * math.log10(1 / 7), abs=0.01)
    assert figure(process, "mu_min") == pytest.approx(0.918367 / 0.551020, abs=1e-4)
    assert [name for name, _ in figures(process)] == [
        "s21_1g_db", "bw3db_ghz", "s11_max_db", "s22_max_db", "mu_min", "mu_0g1", "mu_100g",
        "s21_flat_db", "s21_band_min_db", "s21_band_max_db", "f_low_mhz", "gd_mean_ps", "gd_dev_ps"]


def test_plot(tmp_path):
    path = write_s2p(tmp_path / "flat.s2p", FREQ, 0.1, 0.5, 0.05, 0.1)
    process = sp(path, "--plot", tmp_path / "flat.png")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        assert_fails(process, "matplotlib")
    else:
        assert process.returncode == 0, process.stderr
        assert (tmp_path / "flat.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def good_lines(tmp_path):
    return write_s2p(tmp_path / "good.s2p", FREQ, 0.1, 0.5, 0.05, 0.1).read_text().splitlines()


def garble(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file(tmp_path):
    assert_fails(sp(tmp_path / "absent.s2p"), "cannot read")


def test_cut_columns(tmp_path):
    lines = good_lines(tmp_path)
    lines[100] = " ".join(lines[100].split()[:7])
    assert_fails(sp(garble(tmp_path, "cut.s2p", lines)), "columns")


def test_text_in_numbers(tmp_path):
    lines = good_lines(tmp_path)
    lines[50] = lines[50].replace("e-01", "e-0l", 1)
    assert_fails(sp(garble(tmp_path, "text.s2p", lines)), "not all numbers")


def test_missing_option_line(tmp_path):
    lines = [line for line in good_lines(tmp_path) if not line.startswith("#")]
    assert_fails(sp(garble(tmp_path, "noopt.s2p", lines)), "option line")


@pytest.mark.parametrize("option, words", [
    ("# Hz S RI R 75", "reference impedance"),
    ("# Hz Y RI R 50", "option line"),
    ("# Hz S RI", "option line"),
])
def test_wrong_option_line(tmp_path, option, words):
    assert_fails(sp(write_s2p(tmp_path / "opt.s2p", FREQ, 0.1, 0.5, 0.05, 0.1, option=option)), words)


def test_nan_value(tmp_path):
    s21 = np.full(FREQ.shape, 0.5, complex)
    s21[300] = np.nan
    assert_fails(sp(write_s2p(tmp_path / "nan.s2p", FREQ, 0.1, s21, 0.05, 0.1)), "nan")


def test_frequencies_not_increasing(tmp_path):
    lines = good_lines(tmp_path)
    lines[200], lines[201] = lines[201], lines[200]
    assert_fails(sp(garble(tmp_path, "order.s2p", lines)), "does not increase")


def test_too_short(tmp_path):
    assert_fails(sp(garble(tmp_path, "short.s2p", good_lines(tmp_path)[:6])), "too few")


def test_empty(tmp_path):
    assert_fails(sp(garble(tmp_path, "empty.s2p", [])), "option line")


def test_not_two_port(tmp_path):
    path = write_s2p(tmp_path / "good.s2p", FREQ, 0.1, 0.5, 0.05, 0.1)
    assert_fails(sp(path.rename(tmp_path / "good.s1p")), ".s2p")


@pytest.mark.parametrize("low, high", [(2e9, 100e9), (1e6, 90e9), (0.1e9, 100e9)])
def test_band_outside_sweep(tmp_path, low, high):
    freq = np.logspace(np.log10(low), np.log10(high), 500)
    assert_fails(sp(write_s2p(tmp_path / "narrow.s2p", freq, 0.1, 0.5, 0.05, 0.1)), "sweep")
