# ----------------------------------------------------------------------------
# test_readme.py  The README's generator example, run as written
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def blocks(kind: str) -> list[str]:
    text = (ROOT / "README.md").read_text()
    section = text.split("## Using the generators", 1)[1].split("\n## ", 1)[0]
    return re.findall(rf"```{kind}\n(.*?)```", section, re.S)


@pytest.fixture
def example(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout").is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under {PDK_ROOT}")
    (script,) = blocks("python")
    (tmp_path / "my_cells.py").write_text(script)
    env = {**os.environ, "SUIRO": str(ROOT), "PDK_ROOT": str(PDK_ROOT), "TMPDIR": str(tmp_path)}
    return tmp_path, env


def test_the_example_draws_and_passes_the_geometry_check(example):
    tmp_path, env = example
    (commands,) = blocks("sh")
    out = subprocess.run(["bash", "-ec", commands], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "geometry PASS mirror_13" in out.stdout
    assert "geometry PASS cap_22" in out.stdout
    assert "groups (drain): IN 4, OUT 12" in out.stdout      # two gates a unit
    assert "groups (top): P 2, N 2" in out.stdout


def test_plain_python_names_the_way_that_works(example):
    tmp_path, env = example
    env["KLAYOUT_PATH"] = str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout")
    env["PYTHONPATH"] = str(ROOT)
    out = subprocess.run([sys.executable, "my_cells.py"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert out.returncode != 0
    assert "library SG13_dev has no PCell nmos" in out.stderr
    assert "klayout -zz -r SCRIPT" in out.stderr
    assert not (tmp_path / "mirror_13.gds").exists()


def test_the_readme_holds_one_script_and_one_command_block():
    assert len(blocks("python")) == 1
    assert len(blocks("sh")) == 1
