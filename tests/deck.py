# ----------------------------------------------------------------------------
# deck.py  Runs a committed bench deck with extra lines
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run(deck: Path, tmp_path: Path, head: list[str]) -> tuple[int, dict[str, float]]:
    """Puts head after the deck's title line, runs ngspice in tmp_path, returns the exit code and figures."""
    lines = deck.read_text().splitlines()
    path = tmp_path / deck.name
    path.write_text("\n".join([lines[0]] + head + lines[1:]) + "\n")
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in out.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return out.returncode, figures
