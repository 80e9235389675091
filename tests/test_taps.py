# ==============================================================================
# tests/test_taps.py  --  tap parameters from Y-matrices and drive sweeps
# ==============================================================================

import numpy as np
import pytest

from rf.common import MeasurementError
from rf.taps import TANH_1DB, compression_amplitude, fit_tap, fundamental, tanh_vx

DIVIDER = {"r1": 149.0, "cdiv": 300e-15, "r3": 499.0, "cpad": 15e-15}
TAP = {"gm": 0.050, "tz": 4.4e-12, "tp": 2.8e-12, "tau": 1.4e-12, "cin": 180e-15, "rb": 22.0, "gin": 1.1e-3,
       "go": 25e-6, "co": 16e-15}
FREQ = np.array([1e9, 2e9, 5e9, 10e9, 15e9, 20e9, 25e9, 30e9])


# ------------------------------------------------------------------------------
# A tap written out from its circuit
# ------------------------------------------------------------------------------

def synthetic_y(freq, divider=DIVIDER, tap=TAP):
    """Y-matrices of the tap drawn node by node: b -(R1 || Cdiv)- x, x -R3- ac gnd, x -Cpad- gnd,
    x -rb- xi -(Cin || gin)- gnd, i(c) = gm v(xi) (1 + j w tz) / (1 + j w tp) / (1 + j w tau),
    c -(go || Co)- gnd."""
    omega = 2 * np.pi * freq
    transistor = tap["gin"] + 1 / (tap["rb"] + 1 / (1j * omega * tap["cin"]))
    admittance_x = 1 / divider["r3"] + 1j * omega * divider["cpad"] + transistor
    series = 1 / (1 / divider["r1"] + 1j * omega * divider["cdiv"])
    y11 = 1 / (series + 1 / admittance_x)
    v_x = (1 / admittance_x) / (series + 1 / admittance_x)
    v_xi = v_x * (1 / (1j * omega * tap["cin"])) / (tap["rb"] + 1 / (1j * omega * tap["cin"]))
    y21 = tap["gm"] * v_xi * (1 + 1j * omega * tap["tz"]) / (1 + 1j * omega * tap["tp"]) / (1 + 1j * omega * tap["tau"])
    y = np.zeros((len(freq), 2, 2), complex)
    y[:, 0, 0] = y11
    y[:, 1, 0] = y21
    y[:, 0, 1] = 1e-6 * y21
    y[:, 1, 1] = tap["go"] + 1j * omega * tap["co"]
    return y


def test_synthetic_tap_comes_back_within_one_percent():
    found = fit_tap(FREQ, synthetic_y(FREQ), DIVIDER)
    for name in TAP:
        assert found[name] == pytest.approx(TAP[name], rel=0.01), name


def test_two_taps_come_back_each_its_own():
    other = dict(TAP, gm=0.026, cin=90e-15, rb=44.0, tz=0.0, tp=0.0, tau=2.0e-12)
    first = fit_tap(FREQ, synthetic_y(FREQ), DIVIDER)
    second = fit_tap(FREQ, synthetic_y(FREQ, tap=other), DIVIDER)
    assert first["gm"] == pytest.approx(0.050, rel=0.01)
    assert second["gm"] == pytest.approx(0.026, rel=0.01)
    assert second["cin"] == pytest.approx(90e-15, rel=0.01)
    assert second["rb"] == pytest.approx(44.0, rel=0.01)
    # with no emitter bypass the zero and pole cancel, and the lag is all there is
    assert second["tau"] + second["tp"] - second["tz"] == pytest.approx(2.0e-12, rel=0.01)


def test_transconductance_that_no_zero_and_poles_fit_fails():
    y = synthetic_y(FREQ)
    y[:, 1, 0] *= np.exp(-1j * 2 * np.pi * FREQ * 8e-12) * (1 + 0.3 * np.sin(FREQ / 3e9))
    with pytest.raises(MeasurementError, match="miss the measured transconductance"):
        fit_tap(FREQ, y, DIVIDER)


def test_wrong_divider_is_seen():
    # the divider comes from the netlist: 10 % off moves C_in, twice its size spoils the fit
    found = fit_tap(FREQ, synthetic_y(FREQ), dict(DIVIDER, cdiv=330e-15))
    assert abs(found["cin"] / TAP["cin"] - 1) > 0.05
    with pytest.raises(MeasurementError, match="miss the measured transconductance"):
        fit_tap(FREQ, synthetic_y(FREQ), dict(DIVIDER, cdiv=600e-15))


def test_swapped_ports_fail():
    y = synthetic_y(FREQ).transpose(0, 2, 1)
    with pytest.raises(MeasurementError, match="swapped"):
        fit_tap(FREQ, y, DIVIDER)


def test_inverted_transconductance_fails():
    y = synthetic_y(FREQ)
    y[:, 1, 0] *= -1
    with pytest.raises(MeasurementError, match="sign"):
        fit_tap(FREQ, y, DIVIDER)


def test_missing_frequency_fails():
    freq = np.array([1e9, 5e9, 10e9, 30e9])
    with pytest.raises(MeasurementError, match="no point at 2e\\+10"):
        fit_tap(freq, synthetic_y(freq), DIVIDER)


def test_garbled_matrix_fails():
    y = synthetic_y(FREQ)
    y[2, 0, 0] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        fit_tap(FREQ, y, DIVIDER)
    with pytest.raises(MeasurementError, match="shape"):
        fit_tap(FREQ, y[:, :1, :], DIVIDER)


# ------------------------------------------------------------------------------
# Drive sweep of a tanh cell
# ------------------------------------------------------------------------------

def tanh_sweep(vx, drive, amplitudes, freq=20e9):
    """Fundamental transconductance of i = gm vx tanh(v/vx) with v = drive * v(b), by transient samples."""
    time = np.linspace(0, 4 / freq, 4001)
    gains = []
    for amplitude in amplitudes:
        v_b = amplitude * np.sin(2 * np.pi * freq * time)
        current = 0.05 * vx * np.tanh(drive * v_b / vx)
        gains.append(fundamental(time, current, freq, 0, 4 / freq) / amplitude)
    return np.array(gains)


def test_tanh_constant():
    # the 1 dB point of tanh, solved here again on a fine grid
    theta = np.linspace(0, 2 * np.pi, 20001)[:-1]
    fund = lambda a: 2 * np.mean(np.tanh(a * np.sin(theta)) * np.sin(theta)) / a
    assert 20 * np.log10(fund(TANH_1DB)) == pytest.approx(-1.0, abs=1e-3)


def test_tanh_cell_gives_its_vx():
    amplitudes = np.geomspace(0.005, 0.6, 40)
    for vx, drive in ((0.1, 0.77), (0.25, 0.5)):
        compression = compression_amplitude(amplitudes, tanh_sweep(vx, drive, amplitudes))
        assert compression == pytest.approx(TANH_1DB * vx / drive, rel=0.01)
        assert tanh_vx(compression, drive) == pytest.approx(vx, rel=0.01)


def test_fundamental_amplitude_and_window():
    # uneven samples, as a transient writes them, and a window that does not start at a sample
    time = np.sort(np.random.default_rng(7).uniform(0, 3 / 20e9, 3000))
    tone = 0.3 * np.sin(2 * np.pi * 20e9 * time + 0.4) + 0.05
    assert abs(fundamental(time, tone, 20e9, 0.013e-9, 0.113e-9)) == pytest.approx(0.3, rel=1e-3)
    assert abs(fundamental(time, 2 * tone, 20e9, 0.013e-9, 0.113e-9)) == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(MeasurementError, match="whole number"):
        fundamental(time, tone, 20e9, 0, 0.12e-9)
    with pytest.raises(MeasurementError, match="inside"):
        fundamental(time, tone, 20e9, 0.1e-9, 0.2e-9)


def test_sweep_that_never_compresses_fails():
    amplitudes = np.geomspace(0.001, 0.01, 8)
    with pytest.raises(MeasurementError, match="no 1 dB point"):
        compression_amplitude(amplitudes, tanh_sweep(0.1, 1.0, amplitudes))


def test_unordered_sweep_fails():
    amplitudes = np.geomspace(0.005, 0.6, 10)
    gains = tanh_sweep(0.1, 1.0, amplitudes)
    with pytest.raises(MeasurementError, match="increasing"):
        compression_amplitude(amplitudes[::-1], gains[::-1])


def test_negative_input_conductance_is_floored():
    found = fit_tap(FREQ, synthetic_y(FREQ, tap=dict(TAP, gin=-2e-5)), DIVIDER)
    assert found["gin"] == 0 and found["floored"] == ["g_in"]
    assert found["cin"] == pytest.approx(TAP["cin"], rel=0.01)
    assert fit_tap(FREQ, synthetic_y(FREQ), DIVIDER)["floored"] == []
