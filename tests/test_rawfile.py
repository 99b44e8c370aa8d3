import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from helpers import write_raw
from measure.rawfile import RawError, read, vector_name

CASES = Path(__file__).parent / "cases"


def simple_record(points=50):
    time = np.linspace(0.0, 1e-6, points)
    return {"time": time, "vout": 6.0 + 0.1 * np.sin(time * 1e7), "ibat": np.full(points, 1e-5)}


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, check=True,
                   capture_output=True, timeout=120)


# NAMES

def test_vector_names():
    assert vector_name("v(VOUT)") == "vout"
    assert vector_name("i(ibat)") == "ibat"
    assert vector_name("time") == "time"
    assert vector_name("vbat") == "vbat"


# ROUND TRIP

def test_round_trip(tmp_path):
    record = simple_record()
    vectors = read(write_raw(tmp_path / "a.raw", record), ["vout", "ibat"])
    for name in record:
        np.testing.assert_array_equal(vectors[name], record[name])


def test_repeated_points_keep_later_sample(tmp_path):
    record = simple_record()
    time = np.insert(record["time"], 10, record["time"][10])
    vout = np.insert(record["vout"], 10, 99.0)
    ibat = np.insert(record["ibat"], 10, 0.0)
    path = write_raw(tmp_path / "a.raw", {"time": time, "vout": vout, "ibat": ibat})
    vectors = read(path, ["vout"])
    assert vectors["time"].size == record["time"].size
    assert np.all(np.diff(vectors["time"]) > 0)
    np.testing.assert_array_equal(vectors["vout"], record["vout"])


# REAL NGSPICE FILES

@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_ngspice_rc(tmp_path, name):
    ngspice("rc.sp", tmp_path)
    vectors = read(tmp_path / name, ["out", "iload"])
    time, vout, iload = vectors["time"], vectors["out"], vectors["iload"]
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(6e-6)

    # 1 kOhm into 1 nF from a 1 V step at 1 us
    settle = 1 - np.exp(-(3e-6 - 1.0005e-6) / 1e-6)
    assert np.interp(3e-6, time, vout) == pytest.approx(settle, rel=5e-3)
    assert np.interp(3e-6, time, iload) == pytest.approx((1 - settle) / 1e3, rel=5e-3)


def test_ngspice_binary_matches_ascii(tmp_path):
    ngspice("rc.sp", tmp_path)
    binary = read(tmp_path / "rc.raw", ["out"])
    ascii = read(tmp_path / "rc_ascii.raw", ["out"])
    np.testing.assert_allclose(binary["time"], ascii["time"], rtol=1e-6)
    np.testing.assert_allclose(binary["out"], ascii["out"], rtol=1e-5, atol=1e-9)


# DAMAGED FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="no such"):
        read(tmp_path / "none.raw", ["vout"])


def test_missing_vector(tmp_path):
    path = write_raw(tmp_path / "a.raw", simple_record())
    with pytest.raises(RawError, match="missing vectors vbat"):
        read(path, ["vout", "vbat"])


def test_truncated(tmp_path):
    path = write_raw(tmp_path / "a.raw", simple_record())
    content = path.read_bytes()
    path.write_bytes(content[: len(content) - 8 * 20 - 5])
    with pytest.raises(RawError):
        read(path, ["vout"])


def test_trailing_bytes(tmp_path):
    path = write_raw(tmp_path / "a.raw", simple_record())
    path.write_bytes(path.read_bytes() + b"\0" * 24)
    with pytest.raises(RawError):
        read(path, ["vout"])


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 50", b"No. Pts: 50"),
    (b"No. Variables: 3", b"No. Variables: x"),
    (b"Flags: real", b"Flags: complex"),
    (b"Binary:", b"Bin4ry:"),
    (b"\t1\tv(vout)\tvoltage\n", b""),
])
def test_bad_header(tmp_path, old, new):
    path = write_raw(tmp_path / "a.raw", simple_record())
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawError):
        read(path, ["vout"])


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_not_finite(tmp_path, value):
    record = simple_record()
    record["vout"][17] = value
    with pytest.raises(RawError, match="NaN or inf"):
        read(write_raw(tmp_path / "a.raw", record), ["vout"])


def test_time_backwards(tmp_path):
    record = simple_record()
    record["time"][20] = record["time"][18]
    with pytest.raises(RawError, match="backwards"):
        read(write_raw(tmp_path / "a.raw", record), ["vout"])
