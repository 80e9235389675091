# ==============================================================================
# tests/test_feed.py  --  known answers for the base-feed ratio
# ==============================================================================

import math

import pytest

from conftest import assert_fails, run_module
from rf.common import MeasurementError
from rf.feed import feed_ratio, least_ratio, reactance, row_parts
from rf.spice import logical_lines


def row(feed_nets=("x{k}", "bias"), cdiv_nets=("b{k}", "x{k}"), ends=True):
    lines = [".subckt gain_row b1 b2 b3 b4 c1 c2 c3 c4 iref ioff vcas vcc gnd"]
    for k in range(1, 5):
        a, b = (net.format(k=k) for net in feed_nets)
        c, d = (net.format(k=k) for net in cdiv_nets)
        lines += [f"X{k}0 {a} {b} gnd rppd l={1 + k}u w=1u", f"X{k}1 {c} {d} cap_cmim l=14u w=14u",
                  f"X{k}2 x{k} gnd cap_cmim l=3u w=3u"]
    if ends:
        lines.append(".ends")
    return logical_lines("\n".join(lines))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_reactance_of_300ff_at_1ghz():
    assert reactance(300e-15) == pytest.approx(530.516, rel=1e-5)


def test_ratio_of_a_5k_feed_on_300ff():
    assert feed_ratio(5000, 300e-15) == pytest.approx(5000 * 2 * math.pi * 1e9 * 300e-15, rel=1e-9)
    assert feed_ratio(5000, 300e-15) == pytest.approx(9.4248, rel=1e-4)


def test_ratio_follows_both_devices():
    base = feed_ratio(500, 300e-15)
    assert feed_ratio(1000, 300e-15) == pytest.approx(2 * base)
    assert feed_ratio(500, 150e-15) == pytest.approx(base / 2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_tap_in_both_orders(order):
    values = {1: (500.0, 300e-15), 2: (7000.0, 300e-15)}
    tap, ratio, feed, x_div = least_ratio({key: values[key] for key in order})
    assert (tap, feed) == (1, 500.0)
    assert ratio == pytest.approx(500 / 530.516, rel=1e-5)
    assert x_div == pytest.approx(530.516, rel=1e-5)


def test_row_parts_by_nets():
    parts = row_parts(row())
    assert sorted(parts) == [1, 2, 3, 4]
    assert [device[0] for device in parts[3]["feed"]] == ["X30"]
    assert [device[0] for device in parts[3]["cdiv"]] == ["X31"]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_no_feed_to_bias_fails():
    with pytest.raises(MeasurementError, match="no rppd joins x1 and bias"):
        row_parts(row(feed_nets=("x{k}", "ret")))


def test_no_division_capacitor_fails():
    with pytest.raises(MeasurementError, match="no cap_cmim joins b1 and x1"):
        row_parts(row(cdiv_nets=("b{k}", "mid{k}")))


def test_cut_netlist_fails():
    with pytest.raises(MeasurementError, match="no .ends"):
        row_parts(row(ends=False))


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 300e-15), (500.0, 0.0), (-5.0, 300e-15)])
def test_unphysical_values_fail(resistance, capacitance):
    with pytest.raises(MeasurementError):
        feed_ratio(resistance, capacitance)


def test_no_tap_fails():
    with pytest.raises(MeasurementError, match="no tap"):
        least_ratio({})


def test_outside_signoff_fails():
    process = run_module("feed", env={"PATH": "/usr/bin:/bin"})
    assert_fails(process, "SIGNOFF_HEADER is not set")
