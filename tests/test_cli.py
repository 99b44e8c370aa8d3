import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import helpers
from conftest import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def measure(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def damaged(path, kind):
    """Write a regulation record, then damage it as named."""
    record = helpers.regulation_record()
    if kind == "nan":
        record["vout"][3000] = float("nan")
    helpers.write_raw(path, record)
    content = path.read_bytes()
    if kind == "truncated":
        header = content.index(b"Binary:\n") + 8
        path.write_bytes(content[: header + (len(content) - header) // 2 + 3])
    elif kind == "garbled":
        path.write_bytes(content.replace(b"No. Points:", b"No. P0ints=", 1))
    return path


# FAILURES

@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled", "nan"])
def test_bad_rawfile_prints_no_figure(tmp_path, kind):
    path = tmp_path / "regulation.raw"
    if kind != "missing":
        damaged(path, kind)
    result = measure("regulation", str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "regulation.raw" in result.stderr


def test_missing_vector_prints_no_figure(tmp_path):
    record = helpers.regulation_record()
    del record["gateh"]
    path = helpers.write_raw(tmp_path / "regulation.raw", record)
    result = measure("regulation", str(path))
    assert result.returncode != 0 and result.stdout == "" and "gateh" in result.stderr


def test_unknown_bench():
    result = measure("ripple")
    assert result.returncode != 0 and result.stdout == ""


# RAWFILE LOCATION

def test_default_path_from_run_folder(tmp_path):
    helpers.write_raw(tmp_path / "capability.raw", helpers.capability_record())
    result = measure("capability", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["iout_ua"] == pytest.approx(30.0, rel=0.01)


# NGSPICE END TO END

def test_ngspice_capability(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", str(CASES / "capability.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    result = measure("capability", str(tmp_path / "capability.raw"))
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["iout_ua"] == pytest.approx(50.0, rel=0.01)
