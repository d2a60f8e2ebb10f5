# ----------------------------------------------------------------------------
# test_mirror_length.py  gm/Id and hand sigma of the mirror length study
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "char" / "mirror_length.sp"
SCRIPT = ROOT / "benches" / "char" / "mirror_char.sh"
KIT = ROOT / "benches" / "char" / "kit.sh"
FD_DECK = ROOT / "tests" / "cases" / "mirror_out_fd.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# ---- Kit mismatch, sg13g2_moslv_mismatch.lib --------------------------------
AVT   = 3.9e-3    # V um
ABETA = 0.5e-2    # um, as a fraction
AREA_IN, AREA_OUT = 16.0, 64.0    # um2 at l = 2 um, w = 4 um a unit


@pytest.fixture
def kit(monkeypatch):
    if not (NGSPICE / ".spiceinit").is_file():
        pytest.fail(f"no kit .spiceinit at {NGSPICE}")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return NGSPICE / ".spiceinit"


def run_length(tmp_path, spiceinit):
    """Runs the committed deck at tt, l = 2 um; returns the exit code and figures."""
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "length.inc").write_text(".lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2 lu=2u wu=4u\n")
    return deck.run(DECK, tmp_path, [])


def run_char(tmp_path, deck_text):
    """Runs mirror_char.sh in a scratch tree with the given deck; returns the process and its run folder."""
    char = tmp_path / "benches" / "char"
    char.mkdir(parents=True)
    shutil.copy(SCRIPT, char / SCRIPT.name)
    shutil.copy(KIT, char / KIT.name)
    (char / DECK.name).write_text(deck_text)
    out = subprocess.run(["bash", str(char / SCRIPT.name)], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    return out, (tmp_path / "build" / "char" / "mirror" / "latest")


def table_rows(length_txt):
    rows = {}
    for line in length_txt.read_text().splitlines()[1:]:
        cells = line.split()
        rows[(cells[0], float(cells[1]))] = [float(c) for c in cells[2:]]
    return rows


# ---- gm/Id against a second estimate ----------------------------------------
def test_output_gm_id_matches_a_gate_step_with_the_drain_held(tmp_path, kit):
    bench = tmp_path / "bench"
    bench.mkdir()
    rc, fig = run_length(bench, kit)
    assert rc == 0
    assert {"vin_mv", "gm_id_out", "gmgds_id_in"} <= fig.keys()

    step = tmp_path / "step"
    step.mkdir()
    shutil.copy(kit, step / ".spiceinit")
    head = [".lib cornerMOSlv.lib mos_tt", ".temp 27", f".param vin={fig['vin_mv'] / 1000:.7f}"]
    rc, fd = deck.run(FD_DECK, step, head)
    assert rc == 0
    assert fd["id_ua"] == pytest.approx(100.0, rel=1e-3)

    # 0.5 % is well inside the 2.9 % by which the diode's (gm + gds)/Id reads high
    assert fig["gm_id_out"] == pytest.approx(fd["gm_id_fd"], rel=5e-3)
    assert fig["gmgds_id_in"] / fd["gm_id_fd"] - 1 > 0.02


# ---- Figure table -----------------------------------------------------------
def test_table_takes_the_hand_sigma_from_the_output_gm_id(tmp_path, kit):
    out, run = run_char(tmp_path, DECK.read_text())
    assert out.returncode == 0, out.stderr
    bench = tmp_path / "bench"
    bench.mkdir()
    rc, fig = run_length(bench, kit)
    assert rc == 0

    rows = table_rows(run / "length.txt")
    assert len(rows) == 8
    _, _, gm_id, *_, sigma, area = rows[("tt", 2.0)]
    assert gm_id == pytest.approx(fig["gm_id_out"], abs=1e-3)

    threshold = gm_id * AVT / math.sqrt(AREA_IN) * math.hypot(1, 0.5)
    mobility = ABETA / math.sqrt(AREA_IN) * math.hypot(1, 0.5)
    assert sigma == pytest.approx(math.hypot(threshold, mobility) * 100, abs=0.006)
    old = math.hypot(fig["gmgds_id_in"] * AVT / 4 * math.hypot(1, 0.5), mobility) * 100
    assert abs(sigma - old) > 0.02
    assert area == AREA_IN + AREA_OUT


# ---- Missing or broken figures ----------------------------------------------
def test_missing_gm_id_fails_the_table(tmp_path, kit):
    text = DECK.read_text()
    assert "print gm_id_out\n" in text
    out, run = run_char(tmp_path, text.replace("print gm_id_out\n", ""))
    assert out.returncode != 0
    assert "missing figure gm_id_out" in out.stderr
    assert len((run / "length.txt").read_text().splitlines()) == 1


def test_unknown_instance_name_fails_the_run(tmp_path, kit):
    text = DECK.read_text()
    assert "@n.xmout.nsg13_lv_nmos[gm]" in text
    out, run = run_char(tmp_path, text.replace("@n.xmout.nsg13_lv_nmos", "@n.xmout.sg13_lv_nmos"))
    assert out.returncode != 0
    assert "ngspice reported an error" in out.stderr
    assert not (run / "length.txt").exists()
