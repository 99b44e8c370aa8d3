import numpy as np
import pytest

import helpers
from helpers import PERIOD, dip, write_raw
from measure import pump

ENABLE = helpers.ENABLE_DELAY + helpers.EDGE / 2
STEADY = helpers.clock_crossing(8)


# REGULATION

def test_regulation_known_record(tmp_path, run):
    code, figures, _, _ = run("regulation", write_raw(tmp_path / "r.raw", helpers.regulation_record()))
    assert code == 0
    assert figures["bursts"] == 4
    assert figures["ripple_pp"] == pytest.approx(0.080, rel=0.01)
    assert figures["vout_min"] == pytest.approx(5.90, abs=1e-6)
    assert figures["vout_max"] == pytest.approx(6.04, abs=1e-6)
    assert figures["i_supply_ua"] == pytest.approx(150.0, rel=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100 * 6.0 * 50 / (3.0 * 150), rel=0.01)


def test_regulation_quiet_stress(tmp_path, run):
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", helpers.regulation_record()))
    assert code == 0
    assert figures["well_forward_max"] == pytest.approx(-0.3)
    assert figures["pdiff_forward_max"] == pytest.approx(0.0, abs=1e-9)
    assert figures["stress_vgs_max"] == pytest.approx(4.3)   # park, the well over gatew2
    assert figures["stress_vds_max"] == pytest.approx(4.0)
    assert figures["stress_junction_max"] == pytest.approx(6.3)  # clamp on n3 over the substrate
    assert figures["w2_peak"] == pytest.approx(7.0)
    assert "worst well_forward_max: msw2 at w2" in out
    assert "worst stress_vgs_max: park " in out
    assert "worst stress_vds_max: mbw2 " in out
    assert "worst stress_junction_max: cl3 " in out


def test_regulation_one_burst_fails(tmp_path, run):
    record = helpers.regulation_record(burst_cycles=(12,))
    code, figures, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "bursts" in err


def test_regulation_two_whole_bursts_after_the_first_fails(tmp_path, run):
    record = helpers.regulation_record(burst_cycles=(12, 27, 42))
    code, figures, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "bursts" in err


def test_regulation_sample_band_over_two_bursts(tmp_path, run):
    record = helpers.regulation_record(burst_cycles=(12, 27), sampled=True)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["bursts"] == 2
    assert figures["vout_min"] == pytest.approx(5.90, abs=1e-6)
    assert figures["vout_max"] == pytest.approx(6.04, abs=1e-6)
    assert "ripple_pp" not in figures and "efficiency_pct" not in figures
    assert "band only" in out


def test_regulation_sample_one_burst_after_the_first_fails(tmp_path, run):
    record = helpers.regulation_record(burst_cycles=(12,), sampled=True)
    code, figures, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "bursts" in err


def test_regulation_without_sample_flag_fails(tmp_path, run):
    record = helpers.regulation_record()
    del record["sampled"]
    code, figures, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "sampled" in err


def test_regulation_enable_droop(tmp_path, run):
    record = helpers.regulation_record()
    time = record["time"]
    at_enable = np.interp(ENABLE, time, record["vout"])
    record["vout"] = dip(record["vout"], time, 400e-9, 20e-9, at_enable - 0.065)
    code, figures, _, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["enable_droop_mv"] == pytest.approx(65.0, abs=0.5)
    assert figures["ripple_pp"] == pytest.approx(0.080, rel=0.01)


def test_regulation_without_enable_fails(tmp_path, run):
    record = helpers.regulation_record()
    record["en"][:] = 0.0
    code, _, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "en" in err


# ENERGY

def test_regulation_battery_current_into_vbat_fails(tmp_path, run):
    record = helpers.regulation_record()
    record["ibat"] = -record["ibat"]
    code, _, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "battery current" in err


def test_regulation_load_above_supply_fails(tmp_path, run):
    record = helpers.regulation_record()
    record["iload"][:] = 80e-6   # 6.0 V x 80 uA against 3.0 V x 150 uA
    code, _, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "load takes" in err


def test_regulation_load_just_under_supply(tmp_path, run):
    record = helpers.regulation_record()
    record["iload"][:] = 70e-6
    code, figures, _, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["efficiency_pct"] == pytest.approx(100 * 6.0 * 70 / (3.0 * 150), rel=0.01)


def test_regulation_too_few_cycles_fails(tmp_path, run):
    record = helpers.regulation_record()
    keep = record["time"] < helpers.clock_crossing(7) + PERIOD / 2
    record = {name: values[keep] for name, values in record.items()}
    code, _, out, err = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code != 0 and out == "" and "cycles" in err


# WELL FORWARD BIAS

@pytest.mark.parametrize("first_forward, second_forward, worst", [
    (0.25, 0.40, "ms3 at n3"),
    (0.40, 0.25, "ms1 at n1"),
])
def test_well_forward_worst(tmp_path, run, first_forward, second_forward, worst):
    record = helpers.regulation_record()
    time = record["time"]

    # ms1 drain n1 above its well n3, then ms3 drain n3 above its well w2 (ms4's source n3
    # ties with it later in the table, and vout stays lower)
    record["n3"] = dip(record["n3"], time, 2.0e-6, 20e-9, 4.0 - first_forward)
    record["w2"] = dip(record["w2"], time, 4.0e-6, 20e-9, 6.3 - second_forward)

    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["well_forward_max"] == pytest.approx(0.40, abs=1e-9)
    assert f"worst well_forward_max: {worst}" in out


def test_well_forward_ignores_early_cycles(tmp_path, run):
    record = helpers.regulation_record()
    time = record["time"]
    record["w1"] = dip(record["w1"], time, STEADY - 3 * PERIOD, 20e-9, 4.0)
    record["n3"] = dip(record["n3"], time, 2.0e-6, 20e-9, 3.75)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["well_forward_max"] == pytest.approx(0.25, abs=1e-9)
    assert "worst well_forward_max: ms1 at n1" in out


# P+ DIFFUSIONS IN FLOATING WELLS

WELL_PAIR = (
    ("pa", "p", "da", "ga", "sa", "w2"),
    ("pb", "p", "db", "gb", "sb", "w1"),
    ("pn", "n", "dn", "gn", "sn", "0"),
    ("pv", "p", "dv", "gv", "sv", "vbat"),
)


@pytest.mark.parametrize("first, second, worst", [(0.2, 0.45, ("pb", "db")), (0.45, 0.2, ("pa", "sa"))])
def test_pdiff_forward_worst_in_both_orders(first, second, worst):
    time = np.linspace(0, 100e-9, 101)
    flat = lambda level: np.full_like(time, level)
    vectors = {"time": time, "w2": flat(6.0), "w1": flat(6.0), "vbat": flat(3.0)}
    vectors.update({name: flat(5.0) for name in ("da", "sa", "db", "sb", "dn", "sn", "dv", "sv")})
    vectors["sa"] = dip(vectors["sa"], time, 20e-9, 5e-9, 6.0 + first)     # source of pa
    vectors["db"] = dip(vectors["db"], time, 60e-9, 5e-9, 6.0 + second)    # drain of pb
    vectors["dn"] = flat(9.0)                                              # n device, no well
    vectors["sv"] = flat(8.0)                                              # well on vbat, not the chain's
    value, device, terminal, _ = pump.pdiff_forward(vectors, 0.0, 100e-9, devices=WELL_PAIR)
    assert value == pytest.approx(max(first, second))
    assert (device, terminal) == worst


def test_pdiff_forward_counts_every_p_device(tmp_path, run):
    record = helpers.regulation_record()
    record["gateh"] = dip(record["gateh"], record["time"], 2.0e-6, 20e-9, 7.3 + 0.35)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["pdiff_forward_max"] == pytest.approx(0.35, abs=1e-9)
    assert figures["well_forward_max"] == pytest.approx(-0.3)
    assert "worst pdiff_forward_max: park at gateh" in out


# DEVICE STRESS

@pytest.mark.parametrize("gate2, gate4, worst", [(0.5, 1.3, "ms4"), (0.0, 1.8, "ms2")])
def test_gate_stress_on_pump_table(tmp_path, run, gate2, gate4, worst):
    record = helpers.regulation_record()
    time = record["time"]
    record["gate2"] = dip(record["gate2"], time, 2.0e-6, 20e-9, gate2)
    record["gate4"] = dip(record["gate4"], time, 4.0e-6, 20e-9, gate4)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["stress_vgs_max"] == pytest.approx(5.0)
    assert f"worst stress_vgs_max: {worst} " in out


PAIR = (
    ("pa", "p", "da", "ga", "sa", "ba"),
    ("pb", "p", "db", "gb", "sb", "bb"),
)


def pair_record(first, second):
    """Two p devices at rest, each with a gate, a channel and a well event of size x."""
    time = np.arange(0, 201) * 1e-9
    vectors = {"time": time}
    for device, start, size in (("a", 20e-9, first), ("b", 110e-9, second)):
        drain, gate, source, body = (np.full_like(time, level) for level in (4.0, 3.0, 3.5, 4.5))
        event = lambda offset: (time >= start + offset) & (time < start + offset + 10e-9)
        gate[event(0)] = 4.0 - size           # vgs = x
        source[event(30e-9)] = 4.0 + size     # vds = x, with the gate raised along
        gate[event(30e-9)] = 3.0 + size
        body[event(60e-9)] = 4.5 + size       # junction = x + 1 against the source
        vectors.update({f"d{device}": drain, f"g{device}": gate, f"s{device}": source, f"b{device}": body})
    return vectors


@pytest.mark.parametrize("first, second, worst", [(4.5, 5.0, "pb"), (5.0, 4.5, "pa")])
def test_stress_worst_in_both_orders(first, second, worst):
    vectors = pair_record(first, second)
    found = pump.stress(vectors, 0.0, vectors["time"][-1], devices=PAIR)
    assert found["stress_vgs_max"][:2] == (pytest.approx(5.0), worst)
    assert found["stress_vds_max"][:2] == (pytest.approx(5.0), worst)
    assert found["stress_junction_max"][:2] == (pytest.approx(6.0), worst)


def test_p_device_stress():
    time = np.array([0.0, 1e-9, 2e-9])
    levels = {"d": 4.0, "g": 3.0, "s": -1.0, "b": 4.5}
    vectors = {"time": time, **{name: np.full(3, level) for name, level in levels.items()}}
    devices = (("mp", "p", "d", "g", "s", "b"),)
    found = pump.stress(vectors, 0.0, 2e-9, devices=devices)
    assert found["stress_vgs_max"][0] == pytest.approx(1.0)
    assert found["stress_vds_max"][0] == pytest.approx(5.0)
    assert found["stress_junction_max"][0] == pytest.approx(5.5)


def test_n_device_stress():
    time = np.array([0.0, 1e-9, 2e-9])
    vectors = {"time": time, "d": np.full(3, 3.0), "g": np.full(3, 5.2), "s": np.full(3, 0.2)}
    devices = (("mn", "n", "d", "g", "s", "0"),)
    found = pump.stress(vectors, 0.0, 2e-9, devices=devices)
    assert found["stress_vgs_max"][0] == pytest.approx(5.0)
    assert found["stress_vds_max"][0] == pytest.approx(2.8)
    assert found["stress_junction_max"][0] == pytest.approx(3.0)


# STARTUP

def exponential(time):
    return np.where(time < ENABLE, 2.8, 5.9 - 3.1 * np.exp(-(time - ENABLE) / 4e-6))


def test_startup_exponential(tmp_path, run):
    code, figures, _, _ = run("startup", write_raw(tmp_path / "s.raw", helpers.startup_record(exponential)))
    assert code == 0
    assert figures["startup_us"] == pytest.approx(4 * np.log(3.1 / 0.14), rel=5e-3)
    final = 5.9 - 3.1 * 2.0 * (np.exp(-(18e-6 - ENABLE) / 4e-6) - np.exp(-(20e-6 - ENABLE) / 4e-6))
    assert figures["vout_final"] == pytest.approx(final, abs=1e-4)
    assert "well_forward_max" in figures and "stress_vgs_max" in figures
    assert figures["nplus_below_max"] == 0.0


def test_startup_overshoot_counts_last_entry(tmp_path, run):
    ramp = lambda time: np.interp(time, [ENABLE, 10e-6, 12e-6], [3.0, 6.4, 6.0])
    code, figures, _, _ = run("startup", write_raw(tmp_path / "s.raw", helpers.startup_record(ramp)))
    assert code == 0
    assert figures["startup_us"] == pytest.approx(10.8 - ENABLE * 1e6, rel=1e-3)


def test_startup_not_settled_omits_only_that_figure(tmp_path, run):
    low = lambda time: np.where(time < ENABLE, 2.8, 5.5)
    code, figures, _, err = run("startup", write_raw(tmp_path / "s.raw", helpers.startup_record(low)))
    assert code == 0
    assert "startup_us" not in figures and "startup_us" in err
    assert figures["vout_final"] == pytest.approx(5.5)
    assert "stress_junction_max" in figures


def test_startup_already_in_band(tmp_path, run):
    steady = lambda time: np.full_like(time, 6.1)
    code, figures, _, _ = run("startup", write_raw(tmp_path / "s.raw", helpers.startup_record(steady)))
    assert code == 0
    assert figures["startup_us"] == 0.0


def test_startup_ignores_early_forward_bias(tmp_path, run):
    record = helpers.startup_record(exponential)
    record["w2"] = dip(record["w2"], record["time"], STEADY - 2 * PERIOD, 20e-9, 4.0)
    code, figures, _, _ = run("startup", write_raw(tmp_path / "s.raw", record))
    assert code == 0
    assert figures["well_forward_max"] == pytest.approx(-0.3)


# CAPABILITY

def test_capability_last_whole_periods(tmp_path, run):
    code, figures, _, _ = run("capability", write_raw(tmp_path / "c.raw", helpers.capability_record()))
    assert code == 0
    assert figures == {"iout_ua": pytest.approx(30.0, rel=0.01)}


def test_capability_too_short_fails(tmp_path, run):
    code, _, out, _ = run("capability", write_raw(tmp_path / "c.raw", helpers.capability_record(periods=15)))
    assert code != 0 and out == ""


# N+ DIFFUSIONS BELOW VSS

def test_nplus_one_node_below_vss(tmp_path, run):
    record = helpers.regulation_record()
    record["n3"] = dip(record["n3"], record["time"], 3.0e-6, 20e-9, -0.5)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["nplus_below_max"] == pytest.approx(0.5)
    assert "worst nplus_below_max: cl3 at n3, 3.0000 us" in out


def test_nplus_quiet_is_zero_at_the_grounded_sources(tmp_path, run):
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", helpers.regulation_record()))
    assert code == 0
    assert "nplus_below_max = 0\n" in out
    assert "worst nplus_below_max: mn1 at vss" in out


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.45, "cl1 at n1"), (0.45, 0.3, "mn1 at gate1")])
def test_nplus_worst_in_both_orders(tmp_path, run, first, second, worst):
    record = helpers.regulation_record()
    time = record["time"]
    record["gate1"] = dip(record["gate1"], time, 2.0e-6, 20e-9, -first)
    record["n1"] = dip(record["n1"], time, 4.0e-6, 20e-9, -second)
    code, figures, out, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["nplus_below_max"] == pytest.approx(max(first, second))
    assert f"worst nplus_below_max: {worst}," in out


NPLUS_PAIR = (
    ("na", "n", "da", "ga", "sa", "0"),
    ("nb", "n", "db", "gb", "sb", "0"),
    ("pc", "p", "dc", "gc", "sc", "wc"),
)


@pytest.mark.parametrize("first, second, worst", [(0.2, 0.7, ("nb", "db")), (0.7, 0.2, ("na", "sa"))])
def test_nplus_worst_of_a_table_in_both_orders(first, second, worst):
    time = np.linspace(0, 100e-9, 101)
    vectors = {"time": time}
    vectors.update({name: np.full_like(time, 1.0) for name in ("da", "sa", "db", "sb", "dc", "sc", "wc")})
    vectors["sa"] = dip(vectors["sa"], time, 20e-9, 5e-9, -first)     # source of na
    vectors["db"] = dip(vectors["db"], time, 60e-9, 5e-9, -second)    # drain of nb
    vectors["dc"] = np.full_like(time, -2.0)                           # p device, not n+
    value, device, terminal, when = pump.nplus_below(vectors, 0.0, 100e-9, devices=NPLUS_PAIR)
    assert value == pytest.approx(max(first, second))
    assert (device, terminal) == worst
    assert when == pytest.approx(20e-9 if first > second else 60e-9, abs=1.5e-9)


def test_nplus_without_a_node_fails():
    record = helpers.regulation_record()
    del record["bias1"]
    with pytest.raises(pump.MeasureError, match="bias1"):
        pump.nplus_below(record, 1e-6, 2e-6)


def test_nplus_startup_from_enable(tmp_path, run):
    record = helpers.startup_record(exponential)
    time = record["time"]
    record["n3"] = dip(record["n3"], time, 100e-9, 20e-9, -0.9)                   # before enable
    record["n3"] = dip(record["n3"], time, ENABLE + 2 * PERIOD, 20e-9, -0.6)      # before the eighth cycle
    code, figures, out, _ = run("startup", write_raw(tmp_path / "s.raw", record))
    assert code == 0
    assert figures["nplus_below_max"] == pytest.approx(0.6)
    assert "worst nplus_below_max: cl3 at n3" in out


def test_nplus_regulation_from_the_eighth_cycle(tmp_path, run):
    record = helpers.regulation_record()
    record["n3"] = dip(record["n3"], record["time"], STEADY - 3 * PERIOD, 20e-9, -0.6)
    code, figures, _, _ = run("regulation", write_raw(tmp_path / "r.raw", record))
    assert code == 0
    assert figures["nplus_below_max"] == 0.0


# FREE-RUNNING STRESS

def test_free_running_figures():
    time = helpers.grid(10e-6)
    record = {"time": time, "vbat": np.full_like(time, helpers.VBAT), "vout": np.full_like(time, 6.0)}
    record.update(helpers.quiet_nodes(time, record))
    record["gate3"] = dip(record["gate3"], time, 5.0e-6, 20e-9, 0.0)       # before the window
    record["gatew1"] = dip(record["gatew1"], time, 8.0e-6, 20e-9, 1.1)
    record["n1"] = dip(record["n1"], time, 9.0e-6, 20e-9, 6.5)
    result = pump.free_running(record, 7e-6, 10e-6)
    assert result.figures == {
        "free_well_forward_max": pytest.approx(0.2),    # ms1 drain n1 over its well n3
        "free_pdiff_max": pytest.approx(0.2),
        "free_vgs_max": pytest.approx(5.4),              # msw1, w1 over gatew1
        "free_vds_max": pytest.approx(5.4),              # mbw1, w1 to gatew1
        "free_junction_max": pytest.approx(6.5),         # clamp on n1 over the substrate
    }
    notes = "\n".join(result.notes)
    assert "worst free_well_forward_max: ms1 at n1, 9.0000 us" in notes
    assert "worst free_vgs_max: msw1 at 8.0000 us" in notes
    assert "worst free_vds_max: mbw1 at 8.0000 us" in notes
    assert "worst free_junction_max: cl1 at 9.0000 us" in notes


def test_free_running_without_a_node_fails():
    time = helpers.grid(1e-6)
    record = {"time": time, "vbat": np.full_like(time, helpers.VBAT), "vout": np.full_like(time, 6.0)}
    record.update(helpers.quiet_nodes(time, record))
    del record["wellw"]
    with pytest.raises(pump.MeasureError, match="wellw"):
        pump.free_running(record, 0.0, 1e-6)
