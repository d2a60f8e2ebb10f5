# ----------------------------------------------------------------------------
# test_ports.py  Symbol pin order against the sign-off port lists
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"
PIN = re.compile(r"^B 5 .*\{.*\bname=([^ }]+)")


def pins(symbol: Path) -> list[str]:
    """Pin names of an xschem symbol, in the order xschem writes the .subckt line."""
    if not symbol.is_file():
        raise FileNotFoundError(f"no symbol {symbol}")
    names = [m.group(1) for line in symbol.read_text().splitlines() if (m := PIN.match(line))]
    if not names:
        raise ValueError(f"{symbol} has no pins")
    return names


def cells() -> list[tuple[str, str]]:
    config = tomllib.loads(CONFIG.read_text())
    return [(c["name"], c["ports"]) for c in config["cell"]]


# xschem takes the .subckt port order from the symbol, and the benches place
# cells by position, so the symbol is held to the signed-off list.
@pytest.mark.parametrize("name, ports", cells())
def test_symbol_pins_are_in_the_signed_off_port_order(name, ports):
    assert pins(ROOT / "xschem" / f"{name}.sym") == ports.split()


def test_pins_follow_the_file_order(tmp_path):
    sym = tmp_path / "gate.sym"
    sym.write_text("v {xschem version=3.4.7 file_version=1.2}\n"
                   "B 5 -2.5 -2.5 2.5 2.5 {name=B dir=inout}\n"
                   "B 5 -2.5 7.5 2.5 12.5 {name=A dir=inout}\n")
    assert pins(sym) == ["B", "A"]


def test_a_symbol_without_pins_fails(tmp_path):
    sym = tmp_path / "empty.sym"
    sym.write_text("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")
    with pytest.raises(ValueError, match="has no pins"):
        pins(sym)


def test_a_missing_symbol_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pins(tmp_path / "none.sym")
