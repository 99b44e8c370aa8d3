import numpy as np
import pytest

from measure.probes import probe
from measure.topology import nodes
from measure.waveform import MeasureError
from models import bench, studies
from models.characterise import Corner


def initial_state(deck):
    """Node -> value of the deck's .ic card and its continuation lines."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".ic"))
    card = [lines[first][3:]]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    items = (item.split("=") for item in " ".join(card).split())
    return {name[2:-1]: float(value) for name, value in items}


def test_agreement_deck_starts_from_the_model(tmp_path):
    corner = Corner("tt", 2.5, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = bench.agreement_deck(corner, 8.4)
    assert deck.splitlines()[0].startswith("sonrise model agreement")
    assert "{vdd}" in deck and " uic" not in deck
    assert "iload vout 0 3e-05" in deck
    initial = initial_state(deck)
    stage, swing = (8.4 - 2.5) / 3, 0.6 * 2.5
    assert initial["vout"] == pytest.approx(8.4)
    assert initial["xdut.xpump.n1"] == pytest.approx(2.5, abs=1e-3)
    assert initial["xdut.xpump.n3"] == pytest.approx(2.5 + 2 * stage, abs=1e-3)
    assert initial["xdut.xpump.w1"] == pytest.approx(8.4, abs=1e-3)
    assert initial["xdut.xpump.w2"] == pytest.approx(8.4 + swing, abs=1e-3)
    assert initial["xdut.xpump.wellw"] == pytest.approx(8.4 + 2 * swing, abs=1e-3)
    assert initial["xdut.xpump.gate2"] == pytest.approx(2.5 + stage, abs=1e-3)
    assert initial["xdut.xpump.gate4"] == pytest.approx(8.4, abs=1e-3)
    assert initial["xdut.xpump.gateh"] == initial["xdut.xpump.wellw"]
    pump_nodes = [name.split(".")[-1] for name in initial if name.startswith("xdut.xpump.")]
    assert set(pump_nodes) <= set(nodes())


def test_agreement_deck_saves_every_node_of_the_table(tmp_path):
    corner = Corner("ff_hot", 3.6, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = bench.agreement_deck(corner, 9.0)
    saved = " ".join(line for line in deck.splitlines() if line.startswith(".save")).split()
    written = next(line for line in deck.splitlines() if line.startswith("write agreement.raw")).split()[3:]
    for name in nodes():
        assert probe(name) in saved and name in written
    assert "let gateh = v(xdut.xpump.gateh)" in deck
    assert "let phi2s = v(xdut.phi2s)" in deck
    assert initial_state(deck)["xdut.xpump.w2"] == pytest.approx(9.0 + 0.6 * 2.55, abs=1e-3)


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
