# ==============================================================================
# tests/test_settle.py  --  known answers for the settling time
# ==============================================================================

import math
import shutil

import numpy as np
import pytest

from conftest import CASES, assert_fails, figure, figures, ngspice, run_module, spice_environment

TAU = 1e-6
TIME = np.linspace(0, 20e-6, 2001)


def write(path, time, *signals):
    """wrdata's layout: a time column before each signal (t a t b ...)."""
    columns = [column for signal in signals for column in (time, signal)]
    path.write_text("\n".join(" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)) + "\n")
    return path


def settle(path, names, band="0.02"):
    return run_module("settle", path, "--names", names, "--band", band)


def first_order(time):
    return 1 - np.exp(-time / TAU)


def glitched(time):
    # settled by 2 us, then a 10 % glitch from 8.0 to 8.1 us
    return np.where((time >= 8.0e-6) & (time <= 8.1e-6), 1.1, 1 - np.exp(-time / 0.3e-6))


def test_first_order_step(tmp_path):
    process = settle(write(tmp_path / "step.txt", TIME, first_order(TIME)), "step")
    assert figure(process, "settle_step_us") == pytest.approx(math.log(50), rel=0.01)
    assert figure(process, "settle_us") == pytest.approx(math.log(50), rel=0.01)


def test_ngspice_rc_steps(tmp_path):
    # 2 % of final after tau ln(50): 3.91 us and 7.82 us, the 1 ns ramp adding 0.5 ns
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    ngspice("rc_step.sp", tmp_path, spice_environment(tmp_path))
    process = settle(tmp_path / "rc.txt", "fast,slow")
    assert figure(process, "settle_fast_us") == pytest.approx(math.log(50), rel=0.01)
    assert figure(process, "settle_slow_us") == pytest.approx(2 * math.log(50), rel=0.01)
    assert figure(process, "settle_us") == pytest.approx(2 * math.log(50), rel=0.01)


def test_worst_signal_in_both_orders(tmp_path):
    step, glitch = first_order(TIME), glitched(TIME)
    forward = settle(write(tmp_path / "a.txt", TIME, step, glitch), "step,glitch")
    reverse = settle(write(tmp_path / "b.txt", TIME, glitch, step), "glitch,step")
    for process in (forward, reverse):
        assert figure(process, "settle_step_us") == pytest.approx(math.log(50), rel=0.01)
        assert figure(process, "settle_glitch_us") == pytest.approx(8.1, abs=0.011)
        assert figure(process, "settle_us") == pytest.approx(8.1, abs=0.011)
    assert [name for name, _ in figures(reverse)] == ["settle_glitch_us", "settle_step_us", "settle_us"]


def test_falling_signal(tmp_path):
    # from 2 V down to 1 V with tau = 1 us: the band is 2 % of 1 V
    process = settle(write(tmp_path / "fall.txt", TIME, 1 + np.exp(-TIME / TAU)), "fall")
    assert figure(process, "settle_fall_us") == pytest.approx(math.log(50), rel=0.01)


def test_final_value_zero(tmp_path):
    assert_fails(settle(write(tmp_path / "zero.txt", TIME, np.exp(-TIME / TAU) * 0), "zero"), "zero")


def test_run_too_short(tmp_path):
    # the glitch ends at 8.1 us but the run stops at 9 us, short of 1.2 times that
    time = TIME[TIME <= 9e-6]
    assert_fails(settle(write(tmp_path / "short.txt", time, glitched(time)), "glitch"), "too short")


def test_creeping_tail(tmp_path):
    # a fast step, then a 6 % creep with a 20 us time constant; at 24 us it still moves 0.63 % over the last
    # quarter, and its last value (1.042) is not its final one (1.06)
    def creeping(time):
        return first_order(time) * (1 + 0.06 * (1 - np.exp(-time / 20e-6)))

    time = np.linspace(0, 24e-6, 2401)
    assert_fails(settle(write(tmp_path / "creep.txt", time, creeping(time)), "creep"), "still moves")

    # run long enough, it settles into 2 % of 1.06 where 0.06 exp(-t / 20 us) = 0.0212
    time = np.linspace(0, 200e-6, 20001)
    expected = 20e-6 * math.log(0.06 / 0.0212) * 1e6
    assert figure(settle(write(tmp_path / "long.txt", time, creeping(time)), "creep"), "settle_us") == pytest.approx(expected, rel=0.02)


def test_missing_column(tmp_path):
    path = write(tmp_path / "two.txt", TIME, first_order(TIME), glitched(TIME))
    assert_fails(settle(path, "step,glitch,supply"), "columns")


def test_time_columns_disagree(tmp_path):
    path = write(tmp_path / "two.txt", TIME, first_order(TIME), glitched(TIME))
    lines = path.read_text().splitlines()
    fields = lines[10].split()
    fields[2] = "1.0000000000e-03"
    lines[10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(settle(path, "step,glitch"), "time columns differ")


def test_missing_file(tmp_path):
    assert_fails(settle(tmp_path / "absent.txt", "step"), "cannot read")


def test_garbled(tmp_path):
    path = write(tmp_path / "text.txt", TIME, first_order(TIME))
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    assert_fails(settle(path, "step"), "not all numbers")
