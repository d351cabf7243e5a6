import os
import subprocess
import sys
from pathlib import Path

import pytest

from dorsap import build

ROOT = Path(__file__).parent.parent


def project(tmp_path):
    (tmp_path / "rtl").mkdir(parents=True)
    (tmp_path / "rtl/dorsap_pkg.sv").write_text("package dorsap_pkg;\n  localparam int LATENCY = 26;\nendpackage\n")
    for name in ("model/dorsap_stage1.sv", "rtl/dorsap_ctrl.sv", "rtl/dorsap_cosim.v", build.MODEL, build.LOGIC):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x\n")
    age(tmp_path / "rtl/dorsap_pkg.sv", -5)
    return tmp_path


def age(path, seconds):
    stamp = Path(path).stat().st_mtime + seconds
    os.utime(path, (stamp, stamp))


def test_fresh_builds_pass(tmp_path):
    root = project(tmp_path)
    age(root / build.MODEL, 10)
    age(root / build.LOGIC, 10)
    build.check(root, build.MODEL, build.LOGIC)


@pytest.mark.parametrize(
    "source, target",
    [
        ("model/dorsap_stage1.sv", build.MODEL),
        ("rtl/dorsap_ctrl.sv", build.MODEL),
        ("rtl/dorsap_ctrl.sv", build.LOGIC),
        ("rtl/dorsap_cosim.v", build.LOGIC),
    ],
)
def test_a_newer_source_is_refused(tmp_path, source, target):
    root = project(tmp_path)
    age(root / build.MODEL, -10)
    age(root / build.LOGIC, -10)
    for path in ("model/dorsap_stage1.sv", "rtl/dorsap_ctrl.sv", "rtl/dorsap_cosim.v", "rtl/dorsap_pkg.sv"):
        age(root / path, -20)
    age(root / source, 20)
    with pytest.raises(build.BuildError, match=source):
        build.check(root, target)


def test_each_build_is_judged_by_its_own_sources(tmp_path):
    # a model edit leaves the logic library current, as make would
    root = project(tmp_path)
    age(root / "model/dorsap_stage1.sv", 20)
    build.check(root, build.LOGIC)
    with pytest.raises(build.BuildError):
        build.check(root, build.MODEL)


def test_missing_build_or_sources_are_refused(tmp_path):
    root = project(tmp_path)
    (root / build.LOGIC).unlink()
    with pytest.raises(build.BuildError, match="missing"):
        build.check(root, build.LOGIC)
    for path in ("rtl/dorsap_ctrl.sv", "rtl/dorsap_cosim.v", "rtl/dorsap_pkg.sv"):
        (root / path).unlink()
    (root / build.LOGIC).write_text("x\n")
    with pytest.raises(build.BuildError, match="no sources"):
        build.check(root, build.LOGIC)
    with pytest.raises(build.BuildError):
        build.check(root, "build/other")


def test_build_error_is_caught_as_os_error():
    assert issubclass(build.BuildError, OSError)


def test_post_refuses_a_stale_library(tmp_path):
    root = project(tmp_path / "project")
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("latency 26\n" + (ROOT / "tests/cases/converter_ideal.log").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(run), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "dorsap.post", "benches/converter_10m.sp", "--logic"]

    age(root / build.LOGIC, 10)
    fresh = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=60)
    assert fresh.returncode == 0, fresh.stderr
    assert "inl_lsb = " in fresh.stdout

    age(root / "rtl/dorsap_ctrl.sv", 20)
    stale = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True, timeout=60)
    assert stale.returncode != 0
    assert stale.stdout == ""
    assert "rtl/dorsap_ctrl.sv" in stale.stderr
