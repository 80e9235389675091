# ==============================================================================
# tests/test_compression.py  --  known answers for the 1 dB compression point
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import assert_fails, figure, run_module
from rf.common import MeasurementError
from rf.compression import compression_point

LOAD_OHMS = 50.0
GM = 0.08
VX = 0.1

# b1(a)/a = 10^(-1/20), b1(a) = (2/pi) int_0^pi tanh(a cos t) cos t dt; 30-digit quadrature and a secant root
TANH_1DB_AMPLITUDE = 0.712697128764669

THETA = (np.arange(2048) + 0.5) * 2 * np.pi / 2048


def tanh_sweep(input_dbm, vx=VX, gm=GM):
    """Output fundamental (dBm) of i = gm vx tanh(v/vx) into 50 ohm, its input matched to 50 ohm.

    The matched input takes half the source EMF, so its peak is sqrt(2 R P); the fundamental
    is the cosine integral over one period, by the midpoint rule.
    """
    amplitude = np.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (np.asarray(input_dbm) / 10))
    current = [2 * gm * vx * np.mean(np.tanh(a / vx * np.cos(THETA)) * np.cos(THETA)) for a in amplitude]
    return 10 * np.log10(np.square(current) * LOAD_OHMS / 2 / 1e-3)


def known_answer(vx=VX, gm=GM):
    """Input and output 1 dB compression points of the tanh cell (dBm)."""
    p1db_in = 10 * math.log10((TANH_1DB_AMPLITUDE * vx) ** 2 / (2 * LOAD_OHMS) / 1e-3)
    return p1db_in, p1db_in + 20 * math.log10(gm * LOAD_OHMS) - 1


def write(path, header, *columns):
    rows = [" ".join(f"{value:.6f}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


SWEEP = np.arange(-40.0, -3.0, 2.0)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_tanh_cell():
    p1db_in, p1db_out = compression_point(SWEEP, tanh_sweep(SWEEP))
    expected_in, expected_out = known_answer()
    assert expected_in == pytest.approx(-12.94, abs=0.01)
    assert p1db_in == pytest.approx(expected_in, abs=0.05)
    assert p1db_out == pytest.approx(expected_out, abs=0.05)


def test_tanh_cell_offset_grid():
    # the crossing between rows, at a quarter and three quarters of a step
    for offset in (0.5, 1.5):
        sweep = SWEEP + offset
        p1db_in, p1db_out = compression_point(sweep, tanh_sweep(sweep))
        assert (p1db_in, p1db_out) == pytest.approx(known_answer(), abs=0.05)


def test_doubled_vx_moves_six_db():
    sweep = np.arange(-40.0, 4.0, 2.0)
    nominal_in, nominal_out = compression_point(sweep, tanh_sweep(sweep))
    doubled_in, doubled_out = compression_point(sweep, tanh_sweep(sweep, vx=2 * VX))
    assert doubled_in - nominal_in == pytest.approx(20 * math.log10(2), abs=0.05)
    assert doubled_out - nominal_out == pytest.approx(20 * math.log10(2), abs=0.05)
    assert (doubled_in, doubled_out) == pytest.approx(known_answer(vx=2 * VX), abs=0.05)
    assert abs(doubled_out - known_answer()[1]) > 5


def test_gain_sets_output_not_input():
    # doubling gm adds 6 dB to the output point and leaves the input point
    doubled_in, doubled_out = compression_point(SWEEP, tanh_sweep(SWEEP, gm=2 * GM))
    assert (doubled_in, doubled_out) == pytest.approx(known_answer(gm=2 * GM), abs=0.05)
    assert doubled_out - known_answer()[1] == pytest.approx(20 * math.log10(2), abs=0.05)


# ------------------------------------------------------------------------------
# Command line, column and row orders
# ------------------------------------------------------------------------------

def test_command_line_in_both_column_orders(tmp_path):
    pout = tanh_sweep(SWEEP)
    forward = run_module("compression", write(tmp_path / "a.txt", "pin_dbm pout_dbm drift_db",
                                              SWEEP, pout, np.zeros_like(SWEEP)))
    reverse = run_module("compression", write(tmp_path / "b.txt", "pout_dbm pin_dbm", pout, SWEEP))
    expected_in, expected_out = known_answer()
    for process in (forward, reverse):
        assert figure(process, "p1db_in_dbm") == pytest.approx(expected_in, abs=0.05)
        assert figure(process, "p1db_out_dbm") == pytest.approx(expected_out, abs=0.05)
        assert figure(process, "gain_ss_db") == pytest.approx(20 * math.log10(GM * LOAD_OHMS), abs=0.01)


def test_decreasing_input_fails(tmp_path):
    path = write(tmp_path / "down.txt", "pin_dbm pout_dbm", SWEEP[::-1], tanh_sweep(SWEEP)[::-1])
    assert_fails(run_module("compression", path), "does not increase")


def test_swapped_columns_fail(tmp_path):
    # input and output named the wrong way round: the gain never falls
    path = write(tmp_path / "swapped.txt", "pout_dbm pin_dbm", SWEEP, tanh_sweep(SWEEP))
    assert_fails(run_module("compression", path), "never falls")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    assert_fails(run_module("compression", tmp_path / "absent.txt"), "cannot read")


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "sweep.txt", "pin_dbm pout_dbm", SWEEP, tanh_sweep(SWEEP))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(".", ",", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_module("compression", path), "not all numbers")


def test_cut_row_fails(tmp_path):
    path = write(tmp_path / "sweep.txt", "pin_dbm pout_dbm", SWEEP, tanh_sweep(SWEEP))
    path.write_text(path.read_text()[:-12] + "\n")
    assert_fails(run_module("compression", path), "columns")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "sweep.txt", "pin_dbm gain_db", SWEEP, tanh_sweep(SWEEP) - SWEEP)
    assert_fails(run_module("compression", path), "no column pout_dbm")


def test_headerless_table_fails(tmp_path):
    path = write(tmp_path / "sweep.txt", "-42.000000 -30.000000", SWEEP, tanh_sweep(SWEEP))
    assert_fails(run_module("compression", path), "no column pin_dbm")


def test_too_few_rows_fail():
    sweep = np.array([-30.0, -28.0, -14.0, -12.0, -10.0])
    with pytest.raises(MeasurementError, match="fewer than 6"):
        compression_point(sweep, tanh_sweep(sweep))


def test_no_compression_fails():
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        compression_point(SWEEP[:12], tanh_sweep(SWEEP[:12]))


def test_unsettled_small_signal_fails():
    pout = tanh_sweep(SWEEP)
    pout[0] -= 0.2
    with pytest.raises(MeasurementError, match="not settled"):
        compression_point(SWEEP, pout)


def test_sweep_starting_too_high_fails():
    sweep = np.arange(-26.0, -3.0, 2.0)
    with pytest.raises(MeasurementError, match="start the sweep lower"):
        compression_point(sweep, tanh_sweep(sweep))


def test_nan_fails():
    pout = tanh_sweep(SWEEP)
    pout[7] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        compression_point(SWEEP, pout)
