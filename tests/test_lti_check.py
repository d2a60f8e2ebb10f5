# ----------------------------------------------------------------------------
# test_lti_check.py  Ideal-pulse quad figures against the LTI model
# ----------------------------------------------------------------------------
import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from suiro import model

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import lti_check  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lti_waves.sp"
R_SW, R_B, C_B, C_RF = 15.54, 149.226, 30.25e-12, 116e-15


# ---- A run that agrees with the model ---------------------------------------
def agreeing(z_scale=1.0, gain_scale=1.0, turn_q_deg=0.0, swap_q=False):
    """A simulated response built from the model, with one error put in."""
    mod = model.response(1, 50.0, R_SW, R_B, C_B, lti_check.F_IF)
    z = model.with_shunt(mod.z_in, C_RF, lti_check.F_LO + lti_check.F_IF) * z_scale
    i_pin = 1e-4 * cmath.exp(0.3j)
    v_pin = z * i_pin
    scale = abs(v_pin) / abs(mod.v_pin) * gain_scale
    out = [o * scale for o in mod.outputs]
    turn = cmath.exp(1j * math.radians(turn_q_deg))
    out[1], out[3] = out[1] * turn, out[3] * turn
    if swap_q:
        out[1], out[3] = out[3], out[1]
    return model.Response(v_pin=v_pin, i_pin=i_pin, outputs=tuple(out))


def misses(sim):
    return lti_check.compare(sim, R_SW, R_B, C_B, C_RF)[1]


def test_agreeing_run_passes():
    fig, miss = lti_check.compare(agreeing(), R_SW, R_B, C_B, C_RF)
    assert miss == []
    assert fig["gain_error_db"] == pytest.approx(0, abs=1e-9)
    assert fig["zin_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("db, missed", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_gain_tolerance(db, missed):
    assert bool(misses(agreeing(gain_scale=10 ** (db / 20)))) == missed


@pytest.mark.parametrize("scale, missed", [(1.09, False), (1.11, True), (0.91, False), (0.89, True)])
def test_impedance_tolerance(scale, missed):
    assert bool(misses(agreeing(z_scale=scale))) == missed


@pytest.mark.parametrize("deg, missed", [(4.9, False), (5.1, True), (-4.9, False), (-5.1, True)])
def test_quadrature_tolerance(deg, missed):
    assert bool(misses(agreeing(turn_q_deg=deg))) == missed


def test_factor_of_two_shows():
    assert any("gain" in m for m in misses(agreeing(gain_scale=2.0)))
    assert any("Z_in" in m for m in misses(agreeing(z_scale=0.5)))


def test_swapped_quadrature_shows():
    fig, miss = lti_check.compare(agreeing(swap_q=True), R_SW, R_B, C_B, C_RF)
    assert fig["quadrature_sim_deg"] == pytest.approx(-90, abs=1e-6)
    assert any("Q - I" in m for m in miss)


# ---- On-resistance ----------------------------------------------------------
@pytest.mark.parametrize("values", [[20.0, 20.2, 20.1, 19.9], [19.9, 20.1, 20.2, 20.0]])
def test_spread_takes_highest_and_lowest(values):
    mean, spread = lti_check.on_resistance(values)
    assert mean == pytest.approx(20.05)
    assert spread == pytest.approx(0.3 / 20.05 * 100)


@pytest.mark.parametrize("values", [[20.0, 20.0, 20.0], [20.0, 20.0, 20.0, 0.0], [20.0, -1.0, 20.0, 20.0]])
def test_bad_on_resistances_fail(values):
    with pytest.raises(lti_check.CheckError):
        lti_check.on_resistance(values)


# ---- Logs -------------------------------------------------------------------
def test_figure_reads_the_last_line(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("ron0_ohm = 1.0\nron0_ohm = 1.554448e+01\nTransient timepoints = 654932\n")
    assert lti_check.figure(log, "ron0_ohm") == pytest.approx(15.54448)
    assert lti_check.figure(log, "Transient timepoints") == 654932


@pytest.mark.parametrize("text", ["", "ron1_ohm = 1\n", "ron0_ohm = fifteen\n", "ron0_ohm = nan\n"])
def test_figure_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "a.log"
    log.write_text(text)
    with pytest.raises(lti_check.CheckError):
        lti_check.figure(log, "ron0_ohm")


def test_missing_log_fails(tmp_path):
    with pytest.raises(lti_check.CheckError, match="missing log"):
        lti_check.figure(tmp_path / "none.log", "ron0_ohm")


@pytest.mark.parametrize("text", ["", "x\n", "-1\n", "inf\n"])
def test_cpu_time_garbled_fails(tmp_path, text):
    path = tmp_path / "a.time"
    path.write_text(text)
    with pytest.raises(lti_check.CheckError):
        lti_check.cpu_seconds(path)


def test_empty_run_folder_fails(tmp_path, capsys):
    assert lti_check.main(["lti_check.py", str(tmp_path)]) == 1
    assert "missing log" in capsys.readouterr().err


# ---- Raw files --------------------------------------------------------------
def test_missing_raw_fails(tmp_path):
    with pytest.raises(lti_check.CheckError, match="missing raw"):
        lti_check.waves(tmp_path / "lti_quad.raw")


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "lti_quad.raw"
    raw.write_bytes(b"Title: nothing\nNo. Variables: 2\n\x00\x01")
    with pytest.raises(lti_check.CheckError):
        lti_check.waves(raw)


def test_known_tones_from_an_ngspice_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed")
    shutil.copy(CASE, tmp_path / CASE.name)
    out = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert out.returncode == 0, out.stdout + out.stderr
    w = lti_check.waves(tmp_path / "lti_quad.raw")
    sim = lti_check.simulated(w, f_lo=2.4e9, f_if=100e6, t0=1e-9, window=10e-9)
    # sin(w t + 30 degrees) is cos(w t - 60 degrees)
    assert sim.v_pin == pytest.approx(0.02 * cmath.exp(-1j * math.pi / 3), abs=2e-6)
    assert sim.z_in == pytest.approx(40.0, rel=1e-3)
    assert abs(sim.i) == pytest.approx(8e-3, rel=1e-4)
    assert sim.quadrature_deg == pytest.approx(90.0, abs=0.01)


def test_trace_missing_from_raw_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not installed")
    deck = CASE.read_text().replace(" v(out3)\n", "\n")
    (tmp_path / CASE.name).write_text(deck)
    subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, capture_output=True, timeout=60)
    with pytest.raises(lti_check.CheckError, match="no vector v\\(out3\\)"):
        lti_check.waves(tmp_path / "lti_quad.raw")
