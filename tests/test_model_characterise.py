import numpy as np
import pytest

from measure.topology import nodes
from measure.waveform import MeasureError
from models import characterise
from models.characterise import (CharacteriseError, charging_current, corner_from_environment, decision_delay,
                                 effective_parasitic, on_resistance, output_resistance,
                                 trip_points, windows)

STEP = 0.1e-9


def transfer(ron, cpump=10e-12, start=10e-9, stop=55e-9, settle=0.5e-9):
    """One switch transfer: the gate settles over a few ns, then Vds decays with Ron C."""
    time = np.arange(0, 60e-9, STEP)
    after = np.clip(time - start, 0, None)
    vds = np.where(time < start, 2.0, 2.0 * np.exp(-after / (ron * cpump)))
    conductance = (1 - np.exp(-after / settle)) / ron
    current = np.where((time >= start) & (time <= stop), vds * conductance, 0.0)
    return time, 6.0 + vds, np.full_like(time, 6.0), current


# ON-RESISTANCE

@pytest.mark.parametrize("ron", [200.0, 750.0])
def test_on_resistance_reads_the_settled_tail(ron):
    time, source, drain, current = transfer(ron)
    assert on_resistance(time, source, drain, current, 10e-9, 55e-9) == pytest.approx(ron, rel=0.02)


@pytest.mark.parametrize("ron", [200.0, 750.0])
def test_on_resistance_from_the_charged_capacitor(ron):
    # The receiving cell charges from 6.0 towards the 8.0 V source with Ron C.
    cpump = 10e-12
    time = np.arange(0, 60e-9, STEP)
    after = np.clip(time - 10e-9, 0, None)
    drain = np.where(time < 10e-9, 6.0, 8.0 - 2.0 * np.exp(-after / (ron * cpump)))
    source = np.full_like(time, 8.0)
    current = charging_current(cpump, time, drain)
    assert on_resistance(time, source, drain, current, 10e-9, 55e-9) == pytest.approx(ron, rel=0.02)


def test_on_resistance_ignores_the_sign_of_the_current():
    time, source, drain, current = transfer(400.0)
    assert on_resistance(time, drain, source, -current, 10e-9, 55e-9) == pytest.approx(400.0, rel=0.02)


def test_on_resistance_refuses_a_dead_switch():
    time, source, drain, current = transfer(400.0)
    with pytest.raises(MeasureError):
        on_resistance(time, source, drain, np.zeros_like(current), 10e-9, 55e-9)


# SWITCH WINDOWS

def test_windows_of_an_active_low_clock():
    time = np.arange(0, 400e-9, STEP)
    phase = time % 100e-9
    clock = np.where((phase > 8e-9) & (phase < 53e-9), 0.0, 3.0)
    found = windows(time, clock, 3.0, active_low=True)
    assert len(found) == 4
    assert all(end - start == pytest.approx(45e-9, abs=0.2e-9) for start, end in found)
    assert found[0][0] == pytest.approx(8e-9, abs=0.2e-9)


# PUMP LAW

def test_output_resistance_limits():
    cpump, frequency, on_time = 10e-12, 10e6, 45e-9
    ideal = 3 / (frequency * cpump)
    assert output_resistance(cpump, frequency, on_time, 1.0) == pytest.approx(ideal, rel=1e-6)
    factor = output_resistance(cpump, frequency, on_time, on_time / cpump) / ideal
    assert factor == pytest.approx(1.3130, rel=1e-3)


def test_effective_parasitic_inverts_the_open_circuit_voltage():
    cpump, vbat, cparasitic = 10e-12, 2.5, 0.8e-12
    voc = vbat + 3 * vbat * cpump / (cpump + cparasitic)
    assert effective_parasitic(cpump, vbat, voc) == pytest.approx(cparasitic, rel=1e-9)
    with pytest.raises(MeasureError):
        effective_parasitic(cpump, vbat, vbat - 0.1)


# COMPARATOR

def comparator_record(low=0.599, high=0.602):
    """Ramp of the tap up and down with an ideal hysteretic decision, high while pumping."""
    wake, ramp = characterise.WAKE, characterise.RAMP_TIME
    time = np.arange(0, wake + 2 * ramp + 2e-6, 1e-9)
    points = [0, wake, wake + ramp, wake + ramp + 1e-6, wake + 2 * ramp + 1e-6, time[-1]]
    top = np.interp(time, points, [5.9, 5.9, 6.1, 6.1, 5.9, 5.9])
    div = 0.1 * top
    state, cmp = 1, np.empty_like(time)
    for index, value in enumerate(div):
        state = 0 if value > high else 1 if value < low else state
        cmp[index] = 3.0 * state
    return {"time": time, "vbat": np.full_like(time, 3.0), "top": top, "div": div, "cmp": cmp}


def test_trip_points_of_an_ideal_comparator():
    low, high, ratio = trip_points(comparator_record())
    assert low == pytest.approx(0.599, abs=5e-5)
    assert high == pytest.approx(0.602, abs=5e-5)
    assert ratio == pytest.approx(0.1, rel=1e-6)


def test_trip_points_refuse_a_stuck_output():
    record = comparator_record()
    record["cmp"][:] = 3.0
    with pytest.raises(MeasureError):
        trip_points(record)


def test_decision_delay_is_the_longer_edge():
    wake, hold = characterise.WAKE, characterise.STEP_HOLD
    time = np.arange(0, wake + 2 * hold, 1e-9)
    cmp = np.where(time < wake + 40e-9, 3.0, 0.0)
    cmp = np.where(time > wake + hold + 70e-9, 3.0, cmp)
    record = {"time": time, "vbat": np.full_like(time, 3.0), "cmp": cmp}
    assert decision_delay(record) == pytest.approx(70e-9, abs=2e-9)


# ENVIRONMENT AND DECKS

def test_corner_needs_the_whole_environment(tmp_path):
    with pytest.raises(CharacteriseError):
        corner_from_environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0"})
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.0", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(CharacteriseError):
        corner_from_environment(environment)


def test_decks_use_the_corner_supply(tmp_path):
    corner = characterise.Corner("tt", 3.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for deck in (characterise.switch_deck(corner), characterise.ramp_deck(corner)):
        assert "{vdd}" in deck
        assert f".include {corner.header}" in deck and f".include {corner.netlist}" in deck
        assert deck.splitlines()[0].startswith("sonrise model")


def test_switch_deck_starts_from_the_parked_chain(tmp_path):
    corner = characterise.Corner("tt", 3.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = characterise.switch_deck(corner).splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".ic"))
    items = " ".join([lines[first][3:], lines[first + 1][1:]]).split()
    initial = dict(item.split("=") for item in items)
    chain = {name[len("v(xpump."):-1]: float(value) for name, value in initial.items()
             if name.startswith("v(xpump.")}
    swing = 0.6 * 2.55
    assert chain == {
        "n1": pytest.approx(3.0), "n2": pytest.approx(4.0), "n3": pytest.approx(5.0),
        "w1": pytest.approx(6.0), "w2": pytest.approx(6.0 + swing), "wellw": pytest.approx(6.0 + 2 * swing),
        "gate1": pytest.approx(3.0), "gate2": pytest.approx(4.0), "gate3": pytest.approx(5.0),
        "gate4": pytest.approx(6.0), "gatew1": pytest.approx(6.0), "gatew2": pytest.approx(6.0 + swing),
        "gateh": pytest.approx(6.0 + 2 * swing),
    }
    assert set(chain) <= set(nodes())


def test_parked_chain_well_step_follows_a_low_battery():
    levels = characterise.parked_chain(2.5, 8.5)
    assert levels["n2"] == pytest.approx(4.5)
    assert levels["w2"] - levels["w1"] == pytest.approx(1.5)
    assert levels["wellw"] - levels["w2"] == pytest.approx(1.5)
