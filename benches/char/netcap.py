#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netcap.py  Wiring capacitance of each port net in a netlist
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

# ---- Values -----------------------------------------------------------------
SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetcapError(Exception):
    """A netlist or a request this tool cannot read."""


def value(text: str) -> float:
    m = NUMBER.match(text)
    if not m:
        raise NetcapError(f"capacitance {text!r} is not a number")
    suffix = m.group(2).lower()
    for name, scale in SCALE:
        if suffix.startswith(name):
            return float(m.group(1)) * scale
    if suffix:
        raise NetcapError(f"capacitance {text!r} has an unknown scale {m.group(2)!r}")
    return float(m.group(1))


def net(node: str) -> str:
    """A piece NET__x of Magic's resistance extraction counts as NET."""
    return node.split("__")[0].upper()


# ---- Netlist ----------------------------------------------------------------
def lines(path: Path) -> list[str]:
    out: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            if not out:
                raise NetcapError(f"{path}: continuation line before any element")
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def capacitances(path: Path) -> tuple[dict[str, float], dict[tuple[str, str], float], float]:
    """Totals by net, couplings by sorted net pair, and the sum of all capacitors, in F."""
    if not path.is_file():
        raise NetcapError(f"{path}: no such file")
    totals: dict[str, float] = {}
    pairs: dict[tuple[str, str], float] = {}
    whole = 0.0
    count = 0
    for line in lines(path):
        tok = line.split()
        if not tok or tok[0][0] not in "cC":
            continue
        if len(tok) < 4:
            raise NetcapError(f"{path}: capacitor line {line!r} lacks its nodes or value")
        a, b, c = net(tok[1]), net(tok[2]), value(tok[3])
        count += 1
        whole += c
        totals[a] = totals.get(a, 0.0) + c
        if b != a:
            totals[b] = totals.get(b, 0.0) + c
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + c
    if count == 0:
        raise NetcapError(f"{path}: no capacitor")
    return totals, pairs, whole


# ---- Report -----------------------------------------------------------------
def report(path: Path, nets: list[str]) -> list[str]:
    totals, pairs, whole = capacitances(path)
    wanted = [n.upper() for n in nets]
    missing = [n for n in wanted if n not in totals]
    if missing:
        raise NetcapError(f"{path}: no capacitor on net {missing[0]}")
    out = [f"cap_{n}_ff = {totals[n] * 1e15:.4f}" for n in wanted]
    for i, a in enumerate(wanted):
        for b in wanted[i + 1:]:
            c = pairs.get(tuple(sorted((a, b))), 0.0)
            out.append(f"couple_{a}_{b}_ff = {c * 1e15:.4f}")
    out.append(f"cap_all_ff = {whole * 1e15:.4f}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="netcap", description="Wiring capacitance by port net of a netlist.")
    ap.add_argument("netlist")
    ap.add_argument("--nets", required=True, help="port nets, comma-separated")
    a = ap.parse_args(argv)
    nets = [n.strip() for n in a.nets.split(",")]
    try:
        if any(not n for n in nets):
            raise NetcapError(f"--nets {a.nets!r}: empty net name")
        out = report(Path(a.netlist), nets)
    except (NetcapError, OSError, UnicodeDecodeError) as e:
        print(f"netcap FAIL: {e}")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
