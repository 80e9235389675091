# ==============================================================================
# tests/test_loop.py  --  net split, Tian's formula and phase margin
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import CASES, assert_fails, figure, figures, ngspice, run_module, spice_environment
from rf.common import MeasurementError
from rf.loop import choose_place, flatten, logical_lines, loop_gain, margin, split_net

# ------------------------------------------------------------------------------
# Net split
# ------------------------------------------------------------------------------

NETLIST = """\
.subckt other a fb vdd
XM9 a fb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
.ends
.subckt bias fb out vdd gnd
XM1 out fb gnd gnd sg13_hv_nmos w=2u l=1u ng=1 m=1
M2 fb fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3 out
+ FB gnd gnd sg13_hv_nmos w = 2u l=1u
XM4 fb out gnd gnd sg13_hv_nmos w=2u l=1u
XR1 fb gnd gnd rppd w=1u l=10u
X5 fb out gnd gnd amplifier
.ends
"""


def split(text, subckt="bias", net="fb"):
    return split_net(logical_lines(text), subckt, net, "test")


def test_split_moves_gates_only():
    lines = split(NETLIST)
    body = lines[lines.index(".subckt bias fb out vdd gnd") + 1:lines.index(".ends", 3)]
    assert body[0] == "XM1 out fb_loopgate gnd gnd sg13_hv_nmos w=2u l=1u ng=1 m=1"
    assert body[1] == "M2 fb fb_loopgate vdd vdd sg13_lv_pmos w=1u l=0.13u"
    assert body[2] == "XM3 out fb_loopgate gnd gnd sg13_hv_nmos w=2u l=1u"

    # drains, other devices and other subckts keep the net
    assert body[3] == "XM4 fb out gnd gnd sg13_hv_nmos w=2u l=1u"
    assert body[4] == "XR1 fb gnd gnd rppd w=1u l=10u"
    assert body[5] == "X5 fb out gnd gnd amplifier"
    assert lines[1] == "XM9 a fb vdd vdd sg13_hv_pmos w=1u l=1u ng=1"

    # the probe joins the net to the moved gates, inside the subckt
    assert body[7] == "Vloop_test fb fb_loopgate dc 0 ac {loop_test_voltage}"
    assert body[8] == "Iloop_test 0 fb dc 0 ac {loop_test_current}"
    assert lines[lines.index(".ends", 3) - 1].startswith("Floop_test")


def test_split_failures():
    with pytest.raises(MeasurementError, match="no MOS gate"):
        split(NETLIST, net="vdd")
    with pytest.raises(MeasurementError, match="no MOS gate"):
        split(NETLIST, net="gnd")
    with pytest.raises(MeasurementError, match="not in the netlist"):
        split(NETLIST, subckt="missing")
    with pytest.raises(MeasurementError, match="defined 2 times"):
        split(NETLIST + NETLIST)


def test_choose_place_takes_first_defined():
    lines = logical_lines(NETLIST)
    assert choose_place(lines, [("bias", "fb"), ("other", "fb")]) == ("bias", "fb")
    assert choose_place(lines, [("other", "a"), ("bias", "fb")]) == ("other", "a")
    assert choose_place(lines, [("flat", "x1_fb"), ("BIAS", "fb")]) == ("BIAS", "fb")
    with pytest.raises(MeasurementError, match="flat, missing is not in the netlist"):
        choose_place(lines, [("flat", "fb"), ("missing", "fb")])


def test_flatten_follows_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{CASES / "loop_twopole.spice"}"\n.end\n')
    lines = flatten(str(tmp_path / "cells.spice"))
    assert ".subckt twopole vdd feedback=-1000 pole2_cap=226p" in lines
    assert ".end" not in lines
    with pytest.raises(MeasurementError, match="not found"):
        (tmp_path / "bad.spice").write_text(".include absent.spice\n")
        flatten(str(tmp_path / "bad.spice"))


# ------------------------------------------------------------------------------
# Tian's formula and the margin
# ------------------------------------------------------------------------------

def probe_runs(gain, driver, load, driver_at_net):
    """V and I of both runs for a unilateral loop: a source -gain*v(input) behind driver
    drives one side of the probe, load terminates the other, the input being the load side.
    Unknowns: v(net), v(net_loopgate) and I through the probe from net to net_loopgate."""
    runs = []
    for voltage, current in ((1, 0), (0, 1)):
        if driver_at_net:
            # net: (-gain*v_gate - v_net)/driver + current - I = 0; gate: I - v_gate/load = 0
            matrix = [[-1 / driver, -gain / driver, -1], [0, -1 / load, 1], [1, -1, 0]]
        else:
            # net: current - v_net/load - I = 0; gate: I + (-gain*v_net - v_gate)/driver = 0
            matrix = [[-1 / load, 0, -1], [-gain / driver, -1 / driver, 1], [1, -1, 0]]
        v_net, _, through = np.linalg.solve(np.array(matrix, complex), np.array([-current, 0, voltage], complex))
        runs += [v_net, through]
    return runs


@pytest.mark.parametrize("driver_at_net", [True, False])
def test_tian_formula(driver_at_net):
    # the return ratio of a unilateral loop is gain * load / (load + driver)
    gain, driver, load = 7.0, 30 + 5j, 200 - 40j
    v1, i1, v2, i2 = probe_runs(gain, driver, load, driver_at_net)
    assert loop_gain(v1, i1, v2, i2) == pytest.approx(gain * load / (load + driver), rel=1e-9)


FREQ = np.logspace(0, 10, 201)


def test_margin_one_pole():
    # T = 1000 / (1 + j f/1 kHz): crossing at 1 kHz * sqrt(1000^2 - 1), margin 90.06 deg
    dc_gain, crossing, phase_margin = margin(FREQ, 1000 / (1 + 1j * FREQ / 1e3))
    assert dc_gain == pytest.approx(60, abs=1e-3)
    assert crossing == pytest.approx(1e3 * math.sqrt(1e6 - 1), rel=0.01)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1e6 - 1))), abs=0.5)


def test_margin_positive_feedback():
    _, _, phase_margin = margin(FREQ, -1000 / (1 + 1j * FREQ / 1e3))
    assert phase_margin <= 0


def test_margin_failures():
    with pytest.raises(MeasurementError, match="no loop gain"):
        margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(MeasurementError, match="no crossing"):
        margin(FREQ, 1000 / (1 + 1j * FREQ / 1e12))


# ------------------------------------------------------------------------------
# ngspice: a two-pole loop with a known margin
# ------------------------------------------------------------------------------

FEEDBACK = 1000
POLE1 = 1 / (2 * math.pi * 1e3 * 159.1549431e-9)


def signoff_environment(tmp_path):
    """The environment signoff gives a bench command, with the kit's typical models."""
    (tmp_path / "header.spice").write_text(
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n"
        ".option seed=1\n.temp 27\n.param vdd=2.5\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{CASES / "loop_twopole.spice"}"\n')
    return dict(spice_environment(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))


def follower_gain(tmp_path, environment):
    """Low-frequency gain of the loop's follower at the loop's bias (x = 1.2 V * 1000/1001)."""
    (tmp_path / "follower.sp").write_text(
        "* follower gain\n.include header.spice\n"
        "vsupply vdd 0 2.5\nvgate x 0 1.1988 ac 1\n"
        "XM1 vdd x source source sg13_hv_nmos w=10u l=0.45u ng=1\nibias1 source 0 dc 100u\n"
        ".control\nac lin 1 1e3 1e3\nwrdata follower.txt v(source)\n.endc\n.end\n")
    ngspice("follower.sp", tmp_path, environment)
    return float((tmp_path / "follower.txt").read_text().split()[1])


def two_pole_margin(gain, pole1, pole2):
    """Exact crossing and margin of gain / ((1 + j f/pole1)(1 + j f/pole2)).

    |T| = 1 where (1 + u/pole1^2)(1 + u/pole2^2) = gain^2, u = f^2: a quadratic in u.
    """
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def fixture(tmp_path, feedback, pole2_cap):
    path = tmp_path / "fixture.spice"
    path.write_text(f"vsupply vdd 0 2.5\nxloop vdd twopole feedback={feedback} pole2_cap={pole2_cap}\n")
    return path


@pytest.mark.parametrize("pole2_cap, nominal", [("226p", 45), ("41.1p", 76)])
def test_two_pole_loop(tmp_path, pole2_cap, nominal):
    environment = signoff_environment(tmp_path)
    gain = FEEDBACK * follower_gain(tmp_path, environment)
    pole2 = 1 / (2 * math.pi * 1e3 * float(pole2_cap[:-1]) * 1e-12)
    crossing, phase_margin = two_pole_margin(gain, POLE1, pole2)
    assert phase_margin == pytest.approx(nominal, abs=1)

    process = run_module("loop", fixture(tmp_path, -FEEDBACK, pole2_cap), "main=twopole:x", env=environment)
    assert figure(process, "pm_main_deg") == pytest.approx(phase_margin, abs=1)
    assert figure(process, "pm_deg") == pytest.approx(phase_margin, abs=1)
    assert figure(process, "ugf_main_hz") == pytest.approx(crossing, rel=0.02)
    assert figure(process, "dc_gain_main_db") == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert (tmp_path / "loop_main.spice").read_text().startswith("* loop gain main")


def test_positive_feedback_is_not_healthy(tmp_path):
    environment = signoff_environment(tmp_path)
    process = run_module("loop", fixture(tmp_path, FEEDBACK, "41.1p"), "main=twopole:x", env=environment)
    assert figure(process, "pm_deg") <= 0
    assert "positive" in process.stdout


def test_probe_alternative_when_first_is_absent(tmp_path):
    environment = signoff_environment(tmp_path)
    process = run_module("loop", fixture(tmp_path, -FEEDBACK, "41.1p"), "main=flat:x1_x|twopole:x", env=environment)
    assert figure(process, "pm_main_deg") == pytest.approx(76, abs=1)


def test_two_loops_print_pm_each(tmp_path):
    environment = signoff_environment(tmp_path)
    process = run_module("loop", fixture(tmp_path, -FEEDBACK, "41.1p"), "first=twopole:x", "second=twopole:x",
                         env=environment)
    margins = [value for name, value in figures(process) if name == "pm_deg"]
    assert len(margins) == 2 and margins[0] == pytest.approx(margins[1], abs=1e-6)


def test_probe_injections_and_read_out(tmp_path):
    # No loop: 1 kohm to ground on net x and a MOS gate as the only load behind the probe.
    # By KCL at x, run 1 gives V1 = -R I1 and run 2 (1 A into x) gives V2 = R (1 - I2), at
    # every frequency, which pins the injections and the signs of both read-outs.
    environment = signoff_environment(tmp_path)
    (tmp_path / "passive.spice").write_text(
        ".subckt passive vdd\nXM1 0 x 0 0 sg13_hv_nmos w=10u l=0.45u ng=1\nra x 0 1k\n.ends\n")
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "passive.spice"}"\n')
    (tmp_path / "fixture.spice").write_text("vsupply vdd 0 2.5\nxpassive vdd passive\n")
    process = run_module("loop", tmp_path / "fixture.spice", "main=passive:x", env=environment)
    assert_fails(process, "no loop gain")

    run1 = np.loadtxt(tmp_path / "loop_main_voltage.txt")
    run2 = np.loadtxt(tmp_path / "loop_main_current.txt")
    v1, i1 = run1[:, 1] + 1j * run1[:, 2], run1[:, 4] + 1j * run1[:, 5]
    v2, i2 = run2[:, 1] + 1j * run2[:, 2], run2[:, 4] + 1j * run2[:, 5]
    assert np.abs(i1[-1]) > 1e-4
    assert np.allclose(v1, -1e3 * i1, rtol=1e-6, atol=1e-9)
    assert np.allclose(v2, 1e3 * (1 - i2), rtol=1e-6, atol=1e-9)


@pytest.mark.parametrize("probe, words", [
    ("main=absent:x", "not in the netlist"),
    ("main=twopole:n1", "no MOS gate"),
    ("main:twopole:x", "not LABEL=SUBCKT:NET"),
    ("main=twopole:x|", "not LABEL=SUBCKT:NET"),
    ("main=absent:x|missing:x", "absent, missing is not in the netlist"),
])
def test_command_failures(tmp_path, probe, words):
    environment = signoff_environment(tmp_path)
    assert_fails(run_module("loop", fixture(tmp_path, -FEEDBACK, "226p"), probe, env=environment), words)


def test_needs_signoff_environment(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_HEADER"]
    assert_fails(run_module("loop", fixture(tmp_path, -FEEDBACK, "226p"), "main=twopole:x", env=environment),
                 "SIGNOFF_HEADER")


def test_failed_simulation(tmp_path):
    # a subckt placed twice puts two probes on the read-out nets: ngspice fails, so must rf.loop
    environment = signoff_environment(tmp_path)
    path = fixture(tmp_path, -FEEDBACK, "226p")
    path.write_text(path.read_text() + "xloop2 vdd twopole\n")
    assert_fails(run_module("loop", path, "main=twopole:x", env=environment), "ngspice failed")
