# ----------------------------------------------------------------------------
# test_netcap.py  Net capacitance sums of benches/char/netcap.py
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "char"))
import netcap  # noqa: E402

CASE = ROOT / "tests" / "cases" / "netcap.spice"


def figures(capsys, path, nets):
    rc = netcap.main([str(path), "--nets", nets])
    out = capsys.readouterr().out.splitlines()
    return rc, dict(line.split(" = ") for line in out if " = " in line), out


@pytest.mark.parametrize("text, farad", [
    ("1f", 1e-15), ("0.25fF", 0.25e-15), ("2.5e-16", 2.5e-16), ("1e-3p", 1e-15), ("100a", 1e-16),
    ("2meg", 2e6), ("3m", 3e-3), (".5n", 0.5e-9),
])
def test_values_and_scales(text, farad):
    assert netcap.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["1x", "f1", "", "1.2.3f", "nan"])
def test_garbled_value_fails(text):
    with pytest.raises(netcap.NetcapError):
        netcap.value(text)


def test_sums_of_the_case(capsys):
    rc, fig, _ = figures(capsys, CASE, "DA,DB,GA,GB,VSS")
    assert rc == 0
    want = {
        "cap_DA_ff": 1 + 0.25 + 0.5 + 0.1,       # C1 C3 C5 C7; C7 lies within DA
        "cap_DB_ff": 1.5 + 0.25 + 0.5,           # C2 C4 C5
        "cap_GA_ff": 0.25 + 1,                   # C4 C6
        "cap_GB_ff": 0.25 + 1,                   # C3 C6
        "cap_VSS_ff": 1 + 1.5,
        "couple_DA_DB_ff": 0.5,                  # written DB DA
        "couple_DA_GB_ff": 0.25,
        "couple_DB_GA_ff": 0.25,                 # written GA DB
        "couple_DA_GA_ff": 0.0,
        "couple_DB_VSS_ff": 1.5,                 # written VSS DB
        "cap_all_ff": 1 + 1.5 + 0.25 + 0.25 + 0.5 + 1 + 0.1,
    }
    for name, v in want.items():
        assert float(fig[name]) == pytest.approx(v, abs=1e-4), name


def test_unequal_sides_read_apart_in_both_orders(capsys, tmp_path):
    for a, b in ((1.0, 1.1), (1.1, 1.0)):
        path = tmp_path / "sides.spice"
        path.write_text(f"C1 DA 0 {a}f\nC2 DB 0 {b}f\n")
        rc, fig, _ = figures(capsys, path, "DA,DB")
        assert rc == 0
        assert (float(fig["cap_DA_ff"]), float(fig["cap_DB_ff"])) == (pytest.approx(a), pytest.approx(b))


@pytest.mark.parametrize("text, nets, says", [
    (None, "DA", "no such file"),
    ("C1 DA 0 1q\n", "DA", "unknown scale"),
    ("C1 DA 0\n", "DA", "lacks its nodes or value"),
    ("R1 DA 0 1k\n", "DA", "no capacitor"),
    ("C1 DA 0 1f\n", "DA,DB", "no capacitor on net DB"),
    ("+ 1f\nC1 DA 0 1f\n", "DA", "continuation line before any element"),
    ("C1 DA 0 1f\n", "DA,,DB", "empty net name"),
])
def test_bad_input_fails(capsys, tmp_path, text, nets, says):
    path = tmp_path / "bad.spice"
    if text is not None:
        path.write_text(text)
    rc, fig, out = figures(capsys, path, nets)
    assert rc == 1
    assert not fig
    assert out[-1].startswith("netcap FAIL: ")
    assert says in out[-1]
