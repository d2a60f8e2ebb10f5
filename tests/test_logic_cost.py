# ----------------------------------------------------------------------------
# test_logic_cost.py  Device counts and cost logs of logic_cost.py
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import logic_cost  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_gate.spice"
DECK = ROOT / "benches" / "char" / "logic_cost.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# ---- Logs -------------------------------------------------------------------
# The lines of one cost run as ngspice 45 prints them, at tstop 1 us and tmax 2 ps
FIGURES = {
    "points": "500008",
    "cpu": "41.2",
    "tstop_us": "1.000000e+00",
    "tmax_ps": "2.000000e+00",
    "flo_ghz": "2.482000e+00",
    "vdd_v": "1.200000e+00",
    "cl_ff": "8.200000e+01",
    "tend_us": "1.000000e+00",
    "y_min_v": "1.000000e-03",
    "y_max_v": "1.199000e+00",
}


def log_text(drop=(), **changes):
    f = {**FIGURES, **changes}
    lines = [
        "Note: No compatibility mode selected!",
        "Circuit: * inv_drive simulation cost at tt",
        f"No. of Data Rows : {f['points']}",
        f"Total analysis time (seconds) = {f['cpu']}",
        "",
        f"Transient analysis time = {f['cpu']}",
        "",
        f"Transient timepoints = {f['points']}",
        "",
        "Transient iterations = 1382040",
    ]
    lines += [f"{name} = {f[name]}" for name in ("tstop_us", "tmax_ps", "flo_ghz", "vdd_v", "cl_ff",
                                                 "tend_us", "y_min_v", "y_max_v")]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(line for line in lines if not any(line.startswith(d) for d in drop)) + "\n"


def write_log(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- Device counts ----------------------------------------------------------
def test_counts_of_the_case():
    # XMPA 2, XMPB 2 (continued over a comment), xmna 1, XMNB 3, X0 1; XR1 and Cw0 are no MOS
    assert logic_cost.mos_count(CASE) == logic_cost.Count(devices=5, fingers=9)


def test_fingers_are_ng_times_m(tmp_path):
    path = tmp_path / "m.spice"
    path.write_text("X1 Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=3\n")
    assert logic_cost.mos_count(path) == logic_cost.Count(1, 6)


def test_schematic_and_extracted_views_of_one_driver(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt inv_drive A Y VDD VSS\n"
                         "XMP Y A VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 m=1\n"
                         "XMN Y A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* inv_drive, extracted by Magic\n.subckt inv_drive A Y VDD VSS\n"
                         + "".join(f"X{i} Y A {r} {r} sg13_lv_{k} w={w}u l=0.13u pre_layout=0\n"
                                   for i, (k, r, w) in enumerate([("pmos", "VDD", 8), ("nmos", "VSS", 4)] * 2))
                         + "Cw0 A VSS 3.117e-16\n.ends inv_drive\n")
    assert logic_cost.mos_count(schematic) == logic_cost.Count(2, 4)
    assert logic_cost.mos_count(extracted) == logic_cost.Count(4, 4)
    assert logic_cost.subckt_ports(extracted, "inv_drive") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, says", [
    (None, "no such file"),
    ("* only a comment\nR1 A Y 1k\nCw0 A VSS 1f\n", "no MOS device"),
    ("XR1 Y xr rppd w=0.5u l=2u\n", "no MOS device"),
    ("X1 Y A VSS sg13_lv_nmos w=1u l=0.13u\n", "cannot read the device line"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=1u junk l=0.13u\n", "cannot read the device line"),
    ("X1 Y A VSS VSS w=1u sg13_lv_nmos l=0.13u\n", "cannot read the device line"),
    ("M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "cannot read the device line"),
    ("X1 Y A VSS VSS sg13_lv_nmos w= l=0.13u\n", "cannot read the parameter"),
    ("X1 Y A VSS VSS sg13_lv_nmos l=0.13u\n", "has no w"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=1x l=0.13u\n", "unknown scale"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=0 l=0.13u\n", "has w = 0"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=two\n", "is not a number"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=0\n", "whole number"),
    ("X1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1.5\n", "whole number"),
    ("+ w=1u\nX1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "continuation line before any element"),
])
def test_bad_netlist_fails(tmp_path, text, says):
    path = tmp_path / "bad.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic_cost.CostError, match=says):
        logic_cost.mos_count(path)


# ---- Cost logs --------------------------------------------------------------
def test_log_figures(tmp_path):
    tran = logic_cost.transient(write_log(tmp_path, log_text()), 2)
    assert tran == logic_cost.Transient(tstop_us=1.0, tmax_ps=2.0, flo_ghz=2.482, cl_ff=82.0, points=500008,
                                       cpu_s=41.2)


@pytest.mark.parametrize("tstop_us, tmax_ps, bound", [
    ("1.000000e+00", 2, 500000),
    ("1.000000e+00", 10, 100000),      # 1 / 10e-6 is 100000.00000000001 in floating point
    ("2.000000e-01", 2, 100000),
    ("2.000000e-01", 10, 20000),
])
def test_points_at_the_bound_pass_and_one_under_fails(tmp_path, tstop_us, tmax_ps, bound):
    common = dict(tstop_us=tstop_us, tend_us=tstop_us, tmax_ps=f"{tmax_ps:e}")
    tran = logic_cost.transient(write_log(tmp_path, log_text(points=str(bound), **common)), tmax_ps)
    assert tran.points == bound
    with pytest.raises(logic_cost.CostError, match=f"fewer than tstop / tmax = {bound}"):
        logic_cost.transient(write_log(tmp_path, log_text(points=str(bound - 1), **common)), tmax_ps)


@pytest.mark.parametrize("y_min, y_max, ok", [
    ("1.199000e-01", "1.199000e+00", True),    # 0.12 V is 10 % of vdd
    ("1.201000e-01", "1.199000e+00", False),
    ("1.000000e-03", "1.080100e+00", True),
    ("1.000000e-03", "1.079900e+00", False),
    ("1.080100e+00", "1.199000e+00", False),   # stuck high
    ("1.000000e-03", "1.199000e-01", False),   # stuck low
])
def test_output_must_reach_both_rails(tmp_path, y_min, y_max, ok):
    path = write_log(tmp_path, log_text(y_min_v=y_min, y_max_v=y_max))
    if ok:
        logic_cost.transient(path, 2)
    else:
        with pytest.raises(logic_cost.CostError, match="not within"):
            logic_cost.transient(path, 2)


@pytest.mark.parametrize("text, tmax_ps, says", [
    (None, 2, "no such file"),
    (log_text(drop=("Total analysis time",)), 2, "missing rusage total analysis time"),
    (log_text(drop=("Transient timepoints",)), 2, "missing rusage transient timepoints"),
    (log_text(drop=("Total analysis time", "Transient", "No. of")), 2, "missing rusage"),
    (log_text(drop=("tend_us",)), 2, "missing figure tend_us"),
    (log_text(drop=("y_max_v",)), 2, "missing figure y_max_v"),
    (log_text(drop=("cl_ff",)), 2, "missing figure cl_ff"),
    (log_text(cl_ff="0.000000e+00"), 2, "load 0.0 fF"),
    (log_text(tend_us="9.990000e-01"), 2, "ended at 0.999 us"),
    (log_text(tend_us="1.000000e-02"), 2, "ended at 0.01 us"),
    (log_text(tmax_ps="1.000000e+01"), 2, "tmax is 10.0 ps, not the 2 ps"),
    (log_text(), 10, "tmax is 2.0 ps, not the 10 ps"),
    (log_text(cpu="nan"), 2, "total analysis time is nan"),
    (log_text(cpu="abc"), 2, "is not a number"),
    (log_text(cpu="0"), 2, "total analysis time is 0.0 s"),
    (log_text(tend_us="-nan"), 2, "figure tend_us is -nan"),
    (log_text() + log_text(), 2, "2 lines of rusage total analysis time"),
    ("", 2, "missing rusage"),
])
def test_bad_log_fails(tmp_path, text, tmax_ps, says):
    path = tmp_path / "bad.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic_cost.CostError, match=says):
        logic_cost.transient(path, tmax_ps)


@pytest.mark.parametrize("text, seconds", [
    ("41.5\n", 41.5),
    ("Command exited with non-zero status 1\n0.52\n", 0.52),
])
def test_user_seconds(tmp_path, text, seconds):
    path = tmp_path / "run.time"
    path.write_text(text)
    assert logic_cost.user_seconds(path) == seconds


@pytest.mark.parametrize("text", [None, "", "abc\n", "0.00\n"])
def test_bad_user_seconds_fail(tmp_path, text):
    path = tmp_path / "run.time"
    if text is not None:
        path.write_text(text)
    with pytest.raises(logic_cost.CostError):
        logic_cost.user_seconds(path)


# ---- Summary ----------------------------------------------------------------
def fake_run(tmp_path, cpu=None):
    """A run folder of two cells with cost logs at 2 and 10 ps."""
    run = tmp_path / "run"
    cpu = cpu or {("extracted", 2): "40.0", ("extracted", 10): "9.0", ("schematic", 2): "20.0",
                  ("schematic", 10): "4.5"}
    for view, fingers in (("extracted", 1), ("schematic", 2)):
        (run / view).mkdir(parents=True)
        shutil.copy(CASE, run / view / "gate.spice")
        lines = [".subckt inv_drive A Y VDD VSS"]
        lines += [f"X{i} Y A VDD VDD sg13_lv_pmos w=8u l=0.13u ng={fingers}" for i in range(4 // (2 * fingers))]
        lines += [f"X{i + 9} Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng={fingers}" for i in range(4 // (2 * fingers))]
        (run / view / "inv_drive.spice").write_text("\n".join(lines + [".ends"]) + "\n")
        for tmax, points in ((2, 500008), (10, 100008)):
            (run / view / f"logic_cost_{tmax}ps.log").write_text(
                log_text(cpu=cpu[view, tmax], points=str(points), tmax_ps=f"{tmax:e}"))
            (run / view / f"logic_cost_{tmax}ps.time").write_text(f"{float(cpu[view, tmax]) + 0.3:.2f}\n")
    return run


def summary(capsys, run, cells="gate,inv_drive", tmax="2,10"):
    rc = logic_cost.main([str(run), "--cells", cells, "--tmax-ps", tmax])
    return rc, capsys.readouterr().out.splitlines()


def test_summary_tables(capsys, tmp_path):
    rc, out = summary(capsys, fake_run(tmp_path))
    assert rc == 0
    assert any(line.startswith("Cost of inv_drive into 82 fF, input sine 0 to vdd at 2.482 GHz") for line in out)
    counts = {line.split()[0]: line.split()[1:] for line in out if line.startswith(("gate ", "inv_drive "))}
    assert counts == {"gate": ["5", "9", "5"], "inv_drive": ["2", "4", "4"]}
    rows = {(line.split()[0], line.split()[1]): line.split()[2:] for line in out
            if line.startswith(("extracted ", "schematic "))}
    # 500008 points in 1 us at 2.482 GHz are 201.5 a period; 40 s is 0.6667 CPU-min for 1 us.
    assert rows["extracted", "2"] == ["4", "500008", "201.5", "40.00", "40.30", "0.6667"]
    assert rows["extracted", "10"] == ["4", "100008", "40.3", "9.00", "9.30", "0.1500"]
    assert rows["schematic", "2"] == ["2", "500008", "201.5", "20.00", "20.30", "0.3333"]
    assert rows["schematic", "10"] == ["2", "100008", "40.3", "4.50", "4.80", "0.0750"]


def test_summary_keeps_each_run_on_its_own_row(capsys, tmp_path):
    for a, b in (("40.0", "20.0"), ("20.0", "40.0")):
        cpu = {("extracted", 2): a, ("schematic", 2): b, ("extracted", 10): "9.0", ("schematic", 10): "4.5"}
        rc, out = summary(capsys, fake_run(tmp_path / a, cpu))
        assert rc == 0
        rows = {line.split()[0]: line.split()[5] for line in out
                if line.startswith(("extracted ", "schematic ")) and line.split()[1] == "2"}
        assert rows == {"extracted": f"{float(a):.2f}", "schematic": f"{float(b):.2f}"}


@pytest.mark.parametrize("damage, cells, tmax, says", [
    (lambda run: (run / "extracted" / "logic_cost_10ps.log").unlink(), "gate,inv_drive", "2,10", "no such file"),
    (lambda run: (run / "schematic" / "gate.spice").unlink(), "gate,inv_drive", "2,10", "no such file"),
    (lambda run: (run / "schematic" / "logic_cost_2ps.time").write_text(""), "gate,inv_drive", "2,10",
     "unreadable /usr/bin/time"),
    (lambda run: (run / "extracted" / "inv_drive.spice").write_text(
        ".subckt inv_drive Y A VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"),
     "gate,inv_drive", "2,10", "ports Y A VDD VSS"),
    (lambda run: (run / "extracted" / "logic_cost_10ps.log").write_text(
        log_text(points="100008", tmax_ps="1.000000e+01", cl_ff="4.100000e+01")),
     "gate,inv_drive", "2,10", "the extracted run at 10 ps has another stop time, LO frequency or load"),
    (lambda run: None, "gate", "2,10", "cost cell inv_drive is not among"),
    (lambda run: None, "gate,,inv_drive", "2,10", "empty cell name"),
    (lambda run: None, "gate,inv_drive", "2,5", "no such file"),
    (lambda run: None, "gate,inv_drive", "2,0", "must be positive"),
    (lambda run: None, "gate,inv_drive", "2,ten", "is not a number"),
])
def test_bad_run_fails(capsys, tmp_path, damage, cells, tmax, says):
    run = fake_run(tmp_path)
    damage(run)
    rc, out = summary(capsys, run, cells, tmax)
    assert rc == 1
    assert out[-1].startswith("logic_cost FAIL: ")
    assert says in out[-1]


# ---- Deck -------------------------------------------------------------------
# A switch inverter stands in for inv_drive, so the deck runs in about a second.
STANDIN = """\
.subckt inv_drive A Y VDD VSS
SP Y VDD VDD A swp
SN Y VSS A VSS swn
.model swp sw vt=0.6 vh=0 ron=200 roff=1e12
.model swn sw vt=0.6 vh=0 ron=100 roff=1e12
.ends
"""


@pytest.fixture
def kit(monkeypatch, tmp_path):
    if not (NGSPICE / ".spiceinit").is_file():
        pytest.fail(f"no kit .spiceinit at {NGSPICE}")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    shutil.copy(NGSPICE / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copy(DECK, tmp_path / DECK.name)
    (tmp_path / "inv_drive.spice").write_text(STANDIN)
    return tmp_path


def run_deck(folder, *define):
    out = subprocess.run(["ngspice", "-b", *define, DECK.name], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    path = folder / "run.log"
    path.write_text(out.stdout + out.stderr)
    return out.returncode, path


def test_deck_runs_at_the_step_limit(kit):
    rc, log = run_deck(kit, "-D", "tmax=10e-12")
    assert rc == 0, log.read_text()[-2000:]
    tran = logic_cost.transient(log, 10)
    # 1 us over 10 ps is 100000 points, 40.3 a period of 2.482 GHz. The switches cut
    # the step at each of their 4964 transitions, so some 10 % more points are allowed.
    assert (tran.tstop_us, tran.tmax_ps, tran.flo_ghz, tran.cl_ff) == (1.0, 10.0, 2.482, 82.0)
    assert 100000 <= tran.points < 100000 * 1.25


def test_deck_without_a_step_limit_fails(kit):
    rc, log = run_deck(kit)
    assert rc != 0
    with pytest.raises(logic_cost.CostError):
        logic_cost.transient(log, 10)
