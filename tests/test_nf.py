# ==============================================================================
# tests/test_nf.py  --  known answers for the noise figure
# ==============================================================================

import math
import shutil

import pytest

from conftest import CASES, assert_fails, figure, ngspice, run_module, spice_environment

BOLTZMANN = 1.380649e-23


def nf(path, *extra):
    return run_module("nf", path, *extra)


# ------------------------------------------------------------------------------
# ngspice .noise at 290 K
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck, loss_db", [("pad_3db.sp", 10 * math.log10(2)), ("pad_6db.sp", 10 * math.log10(4))])
def test_matched_pad(tmp_path, deck, loss_db):
    # a matched pad at 290 K has a noise factor equal to its loss
    shutil.copy(CASES / deck, tmp_path)
    ngspice(deck, tmp_path, spice_environment(tmp_path))
    process = nf(tmp_path / "pad.txt", "--at", "20e9")
    assert figure(process, "nf_20g_db") == pytest.approx(loss_db, abs=0.05)
    assert ".noise" in process.stdout and "290 K" in process.stdout


def test_kit_resistors_make_4ktr(tmp_path):
    shutil.copy(CASES / "kit_resistor_noise.sp", tmp_path)
    ngspice("kit_resistor_noise.sp", tmp_path, spice_environment(tmp_path))

    # resistance from the ac run (f re im f re im), noise density from .noise
    row = (tmp_path / "resistance.txt").read_text().split()
    resistance = {"rsil": float(row[1]), "rppd": float(row[4])}
    for name, ohms in resistance.items():
        assert 40 < ohms < 60, f"{name} is {ohms} ohm, not about 50"
        density = float((tmp_path / f"{name}_noise.txt").read_text().split()[1])
        assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 300.15 * ohms), rel=0.03), name


# ------------------------------------------------------------------------------
# A known inoise file: F = 4 at 10 GHz, 2 at 20 and 30 GHz, 50 ohm
# ------------------------------------------------------------------------------

def test_known_file():
    known = CASES / "inoise_known.txt"
    assert figure(nf(known, "--at", "20e9"), "nf_20g_db") == pytest.approx(10 * math.log10(2), abs=0.001)

    # noise power interpolated between grid points: F = 3 at 15 GHz
    assert figure(nf(known, "--at", "15e9"), "nf_15g_db") == pytest.approx(10 * math.log10(3), abs=0.001)

    # the same density from a 100 ohm source is F = 1.5
    assert figure(nf(known, "--at", "20e9", "--rs", "100"), "nf_20g_db") == pytest.approx(10 * math.log10(1.5), abs=0.001)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "inoise.txt"
    path.write_text(text)
    return path


def test_missing_file(tmp_path):
    assert_fails(nf(tmp_path / "absent.txt", "--at", "20e9"), "cannot read")


def test_outside_sweep():
    assert_fails(nf(CASES / "inoise_known.txt", "--at", "40e9"), "outside")


@pytest.mark.parametrize("text, words", [
    ("", "no data"),
    (" 2.0e10  1.2e-09  7.0 \n", "columns"),
    (" 2.0e10  1.2e-09 \n 3.0e10 \n", "unequal"),
    (" 2.0e10  1.2e-O9 \n", "not all numbers"),
    (" 2.0e10  nan \n", "nan"),
    (" 2.0e10  0.0 \n", "zero"),
    (" 3.0e10  1.2e-09 \n 2.0e10  1.2e-09 \n", "does not increase"),
])
def test_garbled(tmp_path, text, words):
    assert_fails(nf(write(tmp_path, text), "--at", "20e9"), words)
