# ==============================================================================
# tests/test_model.py  --  known answers for the Verilog-A amplifier model
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT

MODEL = ROOT / "model" / "cdtwa.va"
OSDI = ROOT / "build" / "cdtwa.osdi"
TWIN = CASES / "model_twin.spice"
APPLICATION = ROOT / "hw" / "application.spice"
PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
DECLARED = re.compile(r"(\w+) = \S+ from")

# agreement bars
SP_DB, SP_DEG, TRAN_DB = 0.01, 0.1, 0.02

# 20 GHz drive that compresses the two-section twin by several dB
F_TRAN, AMP_TRAN = 20e9, 0.6


# ------------------------------------------------------------------------------
# Tools: a missing one fails, nothing is skipped
# ------------------------------------------------------------------------------

def build_model(path=None):
    """make model from the project root; returns the OSDI file."""
    environment = dict(os.environ) if path is None else dict(os.environ, PATH=str(path))
    assert shutil.which("openvaf", path=environment["PATH"]), "openvaf is not on PATH"
    process = subprocess.run(["make", "-s", "model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    assert OSDI.is_file(), f"make model wrote no {OSDI}"
    return OSDI


def spice(deck_text, folder, osdi, path=None):
    """Run a deck in folder with its own .spiceinit that loads the model; returns the log."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    if path is not None:
        environment["PATH"] = str(path)
    assert shutil.which("ngspice", path=environment["PATH"]), "ngspice is not on PATH"
    (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = Path(folder) / "deck.spice"
    deck.write_text(deck_text)
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    assert process.returncode == 0, log
    assert not re.search(r"^\s*error|aborted|singular|not found|unknown", log, re.IGNORECASE | re.MULTILINE), log
    return log


@pytest.fixture(scope="module")
def osdi():
    return build_model()


# ------------------------------------------------------------------------------
# Decks: the device between the application parts and 50 ohm ports
# ------------------------------------------------------------------------------

def twin_values():
    """The twin's .param values by name, as written there."""
    values = {}
    for line in TWIN.read_text().splitlines():
        match = PARAM.match(line)
        if match:
            values.update(item.split("=") for item in match[1].split())
    declared = set(DECLARED.findall(MODEL.read_text())) - {"n"}
    wanted = {name for name in declared if not re.search(r"_[3-8]$", name)}
    assert len(declared) == 30 + 8 * 16 and set(values) == wanted, sorted(set(values) ^ wanted)
    return values


def doubled(values, name):
    """values with one of them twice as large."""
    text = values[name]
    number = float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    return dict(values, **{name: repr(2 * number)})


def model_dut(n, values):
    card = " ".join(f"{name}={value}" for name, value in values.items())
    return (f"ndut    in out vcc 0 term back vcol cdtwa_card\n"
            f".model cdtwa_card cdtwa_model n={n} {card}\n")


def twin_dut(gsign=1):
    return f".include {TWIN}\nxdut    in out vcc 0 term back vcol cdtwa_twin gsign={gsign}\n"


def deck(dut, drive, analysis):
    return f"""* cdtwa model test
.include {APPLICATION}
{dut}
* supply through its lead
vsup    sup   0     2.5
llead   sup   lead  1n
rlead   lead  vcc   0.2
xapp    rfin  outx  sup  0  in out term back vcol  application
v1      rfin  0     dc 0 {drive} portnum 1 z0 50
v2      outx  0     dc 0 ac 0 portnum 2 z0 50
.control
{analysis}
.endc
.end
"""


# 50 points a decade from 10 MHz; the last, 60.26 GHz, covers 60 GHz
SP = """sp dec 50 10e6 60.3e9
let Rbase = 50
wrs2p dut.s2p"""

TRAN = f"""tran 0.1p 1n 0 0.1p
wrdata tran.txt v(outx)"""


def s_parameters(folder, osdi, dut):
    """Frequency, S11, S21, S22 of the device in its application."""
    folder.mkdir()
    spice(deck(dut, "ac 1", SP), folder, osdi)
    table = np.loadtxt(folder / "dut.s2p", comments=("!", "#"))
    s = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0], s[:, 0], s[:, 1], s[:, 3]


def fundamental(folder, osdi, dut, amplitude=AMP_TRAN):
    """Output amplitude at F_TRAN over the last ten periods of a 1 ns run, V."""
    folder.mkdir()
    spice(deck(dut, f"ac 0 sin(0 {amplitude} {F_TRAN:g})", TRAN), folder, osdi)
    time, v = np.loadtxt(folder / "tran.txt", unpack=True)
    grid = np.linspace(time[-1] - 10 / F_TRAN, time[-1], 2001)[:-1]
    sample = np.interp(grid, time, v)
    return 2 * abs(np.mean(sample * np.exp(-2j * np.pi * F_TRAN * grid)))


def disagreement(a, b):
    """Worst |S11|, |S21|, |S22| difference (dB) and S21 phase difference (deg)."""
    db = max(np.max(np.abs(20 * np.log10(np.abs(x) / np.abs(y)))) for x, y in zip(a[1:], b[1:]))
    deg = np.max(np.abs(np.degrees(np.angle(a[2] / b[2]))))
    return db, deg


# ------------------------------------------------------------------------------
# The model against its twin, two unequal sections
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def twin_sp(osdi, tmp_path_factory):
    return s_parameters(tmp_path_factory.mktemp("twin") / "sp", osdi, twin_dut())


def test_model_matches_twin(osdi, twin_sp, tmp_path):
    model = s_parameters(tmp_path / "sp", osdi, model_dut(2, twin_values()))
    assert np.allclose(model[0], twin_sp[0]) and model[0][0] == pytest.approx(10e6) and model[0][-1] >= 60e9
    db, deg = disagreement(model, twin_sp)
    print(f"model_twin_db = {db:.2e}\nmodel_twin_deg = {deg:.2e}")
    assert db <= SP_DB and deg <= SP_DEG, f"model against twin: {db:.4f} dB, {deg:.4f} deg"

    # the twin is an amplifier: two cells, about 3.6 dB, inverting, at 1 GHz
    s21 = np.interp(1e9, twin_sp[0], twin_sp[2].real) + 1j * np.interp(1e9, twin_sp[0], twin_sp[2].imag)
    assert 2 < 20 * np.log10(abs(s21)) < 7
    assert abs(np.degrees(np.angle(-s21))) < 30


def test_model_matches_twin_compressed(osdi, twin_sp, tmp_path):
    values = twin_values()
    model = fundamental(tmp_path / "model", osdi, model_dut(2, values))
    twin = fundamental(tmp_path / "twin", osdi, twin_dut())
    error = abs(20 * np.log10(model / twin))
    print(f"model_twin_tran_db = {error:.2e}")
    assert error <= TRAN_DB, f"20 GHz fundamental: model {model:.5f} V, twin {twin:.5f} V"

    # several dB below the small-signal output, |S21| times half the source swing
    s21 = np.hypot(np.interp(F_TRAN, twin_sp[0], twin_sp[2].real), np.interp(F_TRAN, twin_sp[0], twin_sp[2].imag))
    compression = 20 * np.log10(s21 * AMP_TRAN / 2 / twin)
    print(f"compression_db = {compression:.2f}")
    assert 3 < compression < 15, f"compression {compression:.2f} dB"


# ------------------------------------------------------------------------------
# The agreement breaks where it must
# ------------------------------------------------------------------------------

def test_swapped_taps_disagree(osdi, twin_sp, tmp_path):
    values = twin_values()
    swapped = {name: values[name[:-1] + {"1": "2", "2": "1"}[name[-1]]] if re.search(r"_[12]$", name) else value
               for name, value in values.items()}
    assert swapped["gm_1"] == values["gm_2"] and swapped["r1_2"] == values["r1_1"]
    model = s_parameters(tmp_path / "sp", osdi, model_dut(2, swapped))
    db, deg = disagreement(model, twin_sp)
    print(f"swapped_db = {db:.3f}\nswapped_deg = {deg:.3f}")
    assert db > 10 * SP_DB or deg > 10 * SP_DEG, f"swapped taps: {db:.4f} dB, {deg:.4f} deg"


def test_negated_gm_disagrees(osdi, tmp_path):
    model = s_parameters(tmp_path / "model", osdi, model_dut(2, twin_values()))
    flipped = s_parameters(tmp_path / "twin", osdi, twin_dut(gsign=-1))
    db, deg = disagreement(model, flipped)
    print(f"negated_deg = {deg:.1f}")
    assert deg > 170, f"negated gm: {deg:.1f} deg"


def test_every_value_is_seen(osdi, twin_sp, tmp_path):
    # twice any one value in the model breaks the small-signal agreement; vx only
    # limits, so the compressed run must see it
    values = twin_values()
    unseen = []
    for name in values:
        if name.startswith("vx_"):
            continue
        db, deg = disagreement(s_parameters(tmp_path / name, osdi, model_dut(2, doubled(values, name))), twin_sp)
        if db < 10 * SP_DB and deg < 10 * SP_DEG:
            unseen.append(f"{name} {db:.4f} dB {deg:.3f} deg")
    assert not unseen, unseen

    twin = fundamental(tmp_path / "twin", osdi, twin_dut())
    for name in ("vx_1", "vx_2"):
        model = fundamental(tmp_path / f"tran_{name}", osdi, model_dut(2, doubled(values, name)))
        assert abs(20 * np.log10(model / twin)) > 10 * TRAN_DB, f"{name}: model {model:.5f} V, twin {twin:.5f} V"


# ------------------------------------------------------------------------------
# Smoke test: four sections at the defaults
# ------------------------------------------------------------------------------

def test_four_sections_defaults(osdi, tmp_path):
    freq, s11, s21, s22 = s_parameters(tmp_path / "sp", osdi, model_dut(4, {}))
    at_1g = np.interp(1e9, freq, s21.real) + 1j * np.interp(1e9, freq, s21.imag)
    gain_db = 20 * np.log10(abs(at_1g))
    print(f"s21_1g_db = {gain_db:.3f}")
    assert 8 < gain_db < 12, f"S21 at 1 GHz {gain_db:.2f} dB"
    assert abs(np.degrees(np.angle(-at_1g))) < 30, f"S21 at 1 GHz {np.degrees(np.angle(at_1g)):.1f} deg"
    assert fundamental(tmp_path / "tran", osdi, model_dut(4, {}), amplitude=0.05) > 0.05


def test_section_count(osdi, tmp_path):
    # one to eight sections: each more cell adds gain at 1 GHz; unused sections' nodes do not float
    gains = []
    for n in range(1, 9):
        freq, s11, s21, s22 = s_parameters(tmp_path / f"n{n}", osdi, model_dut(n, {}))
        gains.append(20 * np.log10(np.interp(1e9, freq, np.abs(s21))))
    assert all(np.diff(gains) > 0.5), gains


# ------------------------------------------------------------------------------
# A missing tool fails
# ------------------------------------------------------------------------------

def test_missing_tools_fail(osdi, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    with pytest.raises(AssertionError, match="openvaf"):
        build_model(path=empty)
    with pytest.raises(AssertionError, match="ngspice"):
        spice(deck(model_dut(4, {}), "ac 1", SP), tmp_path, osdi, path=empty)
