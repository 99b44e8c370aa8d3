import pytest

from models import model
from models.characterise import output_resistance

PARAMETERS = {
    "model_ron_ohm": 450.0,
    "model_cpump_pf": 10.0,
    "model_cparasitic_pf": 1.0,
    "model_on_time_ns": 44.0,
    "model_rdivider_mohm": 3.0,
    "model_trip_low_v": 0.598,
    "model_trip_high_v": 0.602,
    "model_delay_ns": 60.0,
}
RUN = {"vbat_v": 2.5, "rload_ohm": 1e12, "iload_ua": 30, "chold_pf": 100,
       "enable_ns": 2000, "stop_ns": 100000, "average_ns": 20000}


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_free_running_output_follows_the_law(executable):
    result = model.run(executable, PARAMETERS, {**RUN, "reg_en": 0})
    cpump, cparasitic, vbat = 10e-12, 1e-12, 2.5
    voc = vbat + 3 * vbat * cpump / (cpump + cparasitic)
    rout = output_resistance(cpump, 10e6, 44e-9, 450.0)
    expected = (voc / rout - 30e-6) / (1 / rout + 1 / 3e6)
    assert result["voc_v"] == pytest.approx(voc, rel=1e-6)
    assert result["vout_mean_v"] == pytest.approx(expected, rel=0.005)
    assert result["issued_pct"] == pytest.approx(100.0)


def test_regulation_holds_the_trip_window(executable):
    result = model.run(executable, PARAMETERS, {**RUN, "reg_en": 1, "vbat_v": 3.0,
                                                "rload_ohm": 120e3, "iload_ua": 0, "chold_pf": 1000})
    assert 5.95 < result["vout_mean_v"] < 6.05
    assert 0 < result["issued_pct"] < 100
    assert 5 < result["startup_us"] < 60


def test_skipped_cycles_after_enable(executable):
    early = model.run(executable, PARAMETERS, {**RUN, "reg_en": 0, "enable_ns": 1010,
                                               "stop_ns": 1420, "average_ns": 400})
    assert early["issued_pct"] == pytest.approx(50.0)


def test_missing_or_bad_parameters_fail(executable):
    with pytest.raises(model.ModelError):
        model.run(executable, {**PARAMETERS, "model_trip_high_v": 0.59}, {**RUN, "reg_en": 1})
    incomplete = dict(PARAMETERS)
    del incomplete["model_ron_ohm"]
    with pytest.raises(model.ModelError):
        model.run(executable, incomplete, {**RUN, "reg_en": 1})
    with pytest.raises(model.ModelError):
        model.run(executable, PARAMETERS, {"vbat_v": 2.5})


def test_output_parse_refuses_garbage():
    assert model.parse("vout_mean_v = 6.0\n- Verilator: done") == {"vout_mean_v": 6.0}
    with pytest.raises(model.ModelError):
        model.parse("vout_mean_v = six")


def test_build_fails_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.build(tmp_path)
