import numpy as np
import pytest

from measure.waveform import MeasureError
from models import bench, studies
from models.characterise import Corner


def test_agreement_deck_starts_from_the_model(tmp_path):
    corner = Corner("tt", 2.5, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = bench.agreement_deck(corner, 8.4)
    assert deck.splitlines()[0].startswith("sonrise model agreement")
    assert "{vdd}" in deck and " uic" not in deck
    assert "iload vout 0 3e-05" in deck
    initial = dict(item.split("=") for item in next(line for line in deck.splitlines()
                                                    if line.startswith(".ic")).split()[1:])
    assert float(initial["v(vout)"]) == pytest.approx(8.4)
    assert float(initial["v(xdut.xpump.n3)"]) == pytest.approx(2.5 + 2 * (8.4 - 2.5) / 3, abs=1e-3)


def test_bench_usage_and_missing_environment(monkeypatch, capsys):
    assert bench.main(["nothing"]) == 2
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["model"]) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "SIGNOFF_HEADER" in err


def test_trace_reader(tmp_path):
    path = tmp_path / "trace.txt"
    rows = np.column_stack([np.arange(200) * 10.0, np.full(200, 3.0), np.full(200, 6.0),
                            np.zeros(200), np.ones(200)])
    np.savetxt(path, rows, header="time_ns vbat_v vout_v cmp issue", comments="")
    record = studies.read_trace(path)
    assert record["time"][1] == pytest.approx(10e-9)
    assert record["vout"].mean() == pytest.approx(6.0)
    path.write_text("time_ns vbat_v vout_v cmp issue\n1 2 3\n")
    with pytest.raises((MeasureError, ValueError)):
        studies.read_trace(path)
