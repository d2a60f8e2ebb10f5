#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_cost.py  Device counts and transient cost of the gates
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# ---- Values -----------------------------------------------------------------
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
COST_CELL  = "inv_drive"
COST_PORTS = ["A", "Y", "VDD", "VSS"]
SWING      = 0.1    # Y must come within this fraction of vdd of each rail
VIEWS      = ("extracted", "schematic")


class CostError(Exception):
    """A netlist, log or request this tool cannot read or accept."""


def value(text: str, what: str) -> float:
    m = NUMBER.match(text)
    if not m:
        raise CostError(f"{what} {text!r} is not a number")
    suffix = m.group(2).lower()
    scale = 1.0
    if suffix:
        scale = next((s for name, s in SCALE if suffix.startswith(name)), None)
        if scale is None:
            raise CostError(f"{what} {text!r} has an unknown scale {m.group(2)!r}")
    return float(m.group(1)) * scale


def count_parameter(text: str, what: str) -> int:
    number = value(text, what)
    if number < 1 or number != int(number):
        raise CostError(f"{what} {text!r} is not a whole number of at least 1")
    return int(number)


# ---- Device counts ----------------------------------------------------------
@dataclass
class Count:
    devices: int
    fingers: int


def lines(path: Path) -> list[str]:
    """Elements with their continuation lines joined; comment lines may sit between them."""
    out: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+"):
            if not out:
                raise CostError(f"{path}: continuation line before any element")
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def mos_count(path: Path) -> Count:
    """MOS subcircuit calls of the kit; fingers are ng x m summed over them."""
    if not path.is_file():
        raise CostError(f"{path}: no such file")
    devices = fingers = 0
    for line in lines(path):
        tok = line.split()
        if not any(t.lower() in MOS_MODELS for t in tok):
            continue
        positional = [t for t in tok if "=" not in t]
        first_param = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        if (tok[0][0] not in "xX" or len(positional) != 6 or first_param != 6
                or positional[5].lower() not in MOS_MODELS):
            raise CostError(f"{path}: cannot read the device line {line.strip()!r}"
                            " (want Xname d g s b model name=value ...)")
        params = {}
        for t in tok[6:]:
            name, _, text = t.partition("=")
            if not name or not text:
                raise CostError(f"{path}: cannot read the parameter {t!r} in {line.strip()!r}")
            params[name.lower()] = text
        for name in ("w", "l"):
            if name not in params:
                raise CostError(f"{path}: device {tok[0]} has no {name}")
            if value(params[name], f"{tok[0]} {name}") <= 0:
                raise CostError(f"{path}: device {tok[0]} has {name} = {params[name]}")
        ng = count_parameter(params.get("ng", "1"), f"{tok[0]} ng")
        m = count_parameter(params.get("m", "1"), f"{tok[0]} m")
        devices += 1
        fingers += ng * m
    if devices == 0:
        raise CostError(f"{path}: no MOS device ({', '.join(MOS_MODELS)})")
    return Count(devices, fingers)


def subckt_ports(path: Path, cell: str) -> list[str]:
    for line in lines(path):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise CostError(f"{path}: no .subckt {cell}")


# ---- Transient logs ---------------------------------------------------------
@dataclass
class Transient:
    tstop_us: float
    tmax_ps: float
    flo_ghz: float
    cl_ff: float
    points: int
    cpu_s: float


def only_number(text: str, pattern: str, what: str, path: Path) -> float:
    hits = re.findall(pattern, text, re.M)
    if not hits:
        raise CostError(f"{path}: missing {what}")
    if len(hits) > 1:
        raise CostError(f"{path}: {len(hits)} lines of {what}, where one transient makes one")
    try:
        number = float(hits[0])
    except ValueError:
        raise CostError(f"{path}: {what} {hits[0]!r} is not a number") from None
    if not math.isfinite(number):
        raise CostError(f"{path}: {what} is {hits[0]}")
    return number


def figure(text: str, name: str, path: Path) -> float:
    return only_number(text, rf"^\s*{name}\s*=\s*(\S+)\s*$", f"figure {name}", path)


def transient(path: Path, tmax_ps: float) -> Transient:
    """Reads one cost run and refuses a short run, a step limit other than tmax_ps or a stuck output."""
    if not path.is_file():
        raise CostError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    cpu = only_number(text, r"^Total analysis time \(seconds\)\s*=\s*(\S+)", "rusage total analysis time", path)
    points = only_number(text, r"^Transient timepoints\s*=\s*(\S+)", "rusage transient timepoints", path)
    tstop, tmax, flo, vdd, cl, tend, y_min, y_max = (
        figure(text, name, path)
        for name in ("tstop_us", "tmax_ps", "flo_ghz", "vdd_v", "cl_ff", "tend_us", "y_min_v", "y_max_v"))

    if min(tstop, flo, vdd, cl) <= 0:
        raise CostError(f"{path}: stop time {tstop} us, LO {flo} GHz, vdd {vdd} V and load {cl} fF"
                        " must be positive")
    if not math.isclose(tmax, tmax_ps, rel_tol=1e-6):
        raise CostError(f"{path}: the run's tmax is {tmax} ps, not the {tmax_ps} ps asked for")
    if not math.isclose(tend, tstop, rel_tol=1e-6):
        raise CostError(f"{path}: the transient ended at {tend} us, not at its stop time {tstop} us")
    if cpu <= 0:
        raise CostError(f"{path}: total analysis time is {cpu} s")

    # A step limit of tmax forces at least tstop / tmax points.
    bound = math.ceil(tstop * 1e6 / tmax - 1e-6)
    if points != int(points) or points < bound:
        raise CostError(f"{path}: {points:.0f} time points, fewer than tstop / tmax = {bound}")
    if y_min > SWING * vdd or y_max < (1 - SWING) * vdd:
        raise CostError(f"{path}: Y spans {y_min:.3g} V to {y_max:.3g} V, not within {SWING * vdd:.3g} V"
                        f" of both rails at vdd {vdd:.3g} V")
    return Transient(tstop, tmax, flo, cl, int(points), cpu)


def user_seconds(path: Path) -> float:
    """The last word of /usr/bin/time -f %U."""
    try:
        number = float(path.read_text().split()[-1])
    except (OSError, ValueError, IndexError):
        raise CostError(f"{path}: unreadable /usr/bin/time output") from None
    if not math.isfinite(number) or number <= 0:
        raise CostError(f"{path}: user time {number} s")
    return number


# ---- Report -----------------------------------------------------------------
def sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def report(run: Path, cells: list[str], tmax_list: list[float]) -> list[str]:
    if COST_CELL not in cells:
        raise CostError(f"the cost cell {COST_CELL} is not among the cells {cells}")
    counts = {}
    for view in VIEWS:
        for cell in cells:
            counts[view, cell] = mos_count(run / view / f"{cell}.spice")
        ports = subckt_ports(run / view / f"{COST_CELL}.spice", COST_CELL)
        if ports != COST_PORTS:
            raise CostError(f"{run / view / COST_CELL}.spice: ports {' '.join(ports)}, not {' '.join(COST_PORTS)}")

    out = ["MOS devices by cell", ""]
    out.append(f"{'cell':<10} {'schematic devices':>17} {'schematic fingers':>17} {'extracted devices':>17}")
    for cell in cells:
        s, e = counts["schematic", cell], counts["extracted", cell]
        out.append(f"{cell:<10} {s.devices:>17} {s.fingers:>17} {e.devices:>17}")

    rows = []
    for view in VIEWS:
        for tmax in tmax_list:
            base = run / view / f"logic_cost_{tmax:g}ps"
            tran = transient(Path(f"{base}.log"), tmax)
            user = user_seconds(Path(f"{base}.time"))
            rows.append((view, tmax, counts[view, COST_CELL].devices, tran, user))
    first = rows[0][3]
    for view, tmax, _, tran, _ in rows[1:]:
        if (tran.tstop_us, tran.flo_ghz, tran.cl_ff) != (first.tstop_us, first.flo_ghz, first.cl_ff):
            raise CostError(f"the {view} run at {tmax:g} ps has another stop time, LO frequency or load")
    tstop, flo = first.tstop_us, first.flo_ghz

    out += ["", f"Cost of {COST_CELL} into {first.cl_ff:g} fF, input sine 0 to vdd at {flo:g} GHz, tt 27 C,"
                f" {tstop:g} us transient, one thread", ""]
    out.append(f"{'netlist':<10} {'tmax_ps':>7} {'devices':>7} {'time_points':>11} {'points_per_lo':>13}"
               f" {'cpu_s':>8} {'user_s':>8} {'cpu_min_per_us':>14}")
    for view, tmax, devices, tran, user in rows:
        per_period = tran.points / (tstop * flo * 1e3)
        per_us = tran.cpu_s / 60 / tstop
        out.append(f"{view:<10} {tmax:>7g} {devices:>7} {tran.points:>11} {per_period:>13.1f}"
                   f" {tran.cpu_s:>8.2f} {user:>8.2f} {per_us:>14.4f}")

    out += ["", "cpu_s is ngspice's rusage total analysis time, user_s the user time of /usr/bin/time.",
            f"made by run {run}: extracted {COST_CELL}.spice sha256 {sha(run / 'extracted' / f'{COST_CELL}.spice')},"
            f" schematic sha256 {sha(run / 'schematic' / f'{COST_CELL}.spice')}"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="logic_cost", description="Device counts and transient cost of the gates.")
    ap.add_argument("run", help="run folder with extracted/ and schematic/")
    ap.add_argument("--cells", required=True, help="cells, comma-separated")
    ap.add_argument("--tmax-ps", required=True, help="step limits of the cost runs in ps, comma-separated")
    a = ap.parse_args(argv)
    try:
        cells = [c.strip() for c in a.cells.split(",")]
        if any(not c for c in cells):
            raise CostError(f"--cells {a.cells!r}: empty cell name")
        tmax_list = [value(t.strip(), "--tmax-ps") for t in a.tmax_ps.split(",")]
        if any(t <= 0 for t in tmax_list):
            raise CostError(f"--tmax-ps {a.tmax_ps!r}: a step limit must be positive")
        out = report(Path(a.run), cells, tmax_list)
    except (CostError, OSError, UnicodeDecodeError) as e:
        print(f"logic_cost FAIL: {e}")
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
