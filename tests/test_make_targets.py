import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from dorsap import build

ROOT = Path(__file__).resolve().parents[1]

# targets that simulate, and whether their runs include the converter or the model
SIMULATING = {
    "typical": True,
    "corners": True,
    "mismatch": True,
    "model": True,
    "calibration": True,
    "test": True,
    "crossed": False,
}


def layouts():
    """Every drawn cell that a configuration simulates from its layout."""
    cells = set()
    for path in [*ROOT.glob("signoff/*.toml"), *ROOT.glob("sweeps/*.toml")]:
        if path.name.endswith(".limits.toml"):
            continue
        for cell in tomllib.loads(path.read_text()).get("cell", []):
            if "layout" in cell:
                cells.add(Path(cell["layout"]).stem)
    return sorted(cells)


def dry_run(target):
    """Recipe lines of TARGET as make would run them on a clean tree."""
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    result = subprocess.run(
        ["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines, pattern):
    for number, line in enumerate(lines):
        if re.search(pattern, line):
            return number
    return None


def test_layouts_are_listed():
    assert {"resamp", "dac1"} <= set(layouts())


@pytest.mark.parametrize("target", sorted(SIMULATING))
def test_target_builds_before_it_simulates(target):
    lines = dry_run(target)
    simulation = first(lines, r"^\s*(signoff|\$\(SIGNOFF\))\s+(sim|run)\b")
    assert simulation is not None, f"make {target} runs no simulation"

    needed = {f"layout of {cell}": rf"magic .*layout/{cell}\.tcl" for cell in layouts()}
    if SIMULATING[target]:
        needed["model binary"] = rf"-o \.\./{Path(build.MODEL).name}(\s|$)"
        needed["calibration binary"] = rf"-o \.\./{Path(build.CALIBRATION).name}(\s|$)"
        needed["d_cosim library"] = r"ngspice vlnggen"
    for what, pattern in needed.items():
        built = first(lines, pattern)
        assert built is not None, f"make {target} never builds the {what}"
        assert built < simulation, f"make {target} builds the {what} after its first simulation"
