import sys
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError

from . import model
from .characterise import CharacteriseError, characterise, corner_from_environment

BASE = {"reg_en": 1, "iload_ua": 0, "chold_pf": 1000, "enable_ns": 2000}
LOAD_STEP = 150000                        # ns
SETTLED = 5e-3                            # V, recovery band around the new mean


def read_trace(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasureError(f"{path}: garbled trace")
    return {"time": data[:, 0] * 1e-9, "vbat": data[:, 1], "vout": data[:, 2],
            "cmp": data[:, 3], "issue": data[:, 4]}


def load_step(executable, parameters, vbat, folder):
    """No load to 50 uA at 150 us: the dip and the time back inside the steady ripple."""
    trace = folder / "load_step.txt"
    model.run(executable, parameters, {**BASE, "vbat_v": vbat, "rload_ohm": 1e12,
                                       "step_ns": LOAD_STEP, "step_rload_ohm": 120e3, "step_iload_ua": 0,
                                       "stop_ns": 300000, "average_ns": 50000,
                                       "trace_ns": 10, "trace": trace})
    record = read_trace(trace)
    time, vout = record["time"], record["vout"]
    before = (time > LOAD_STEP * 1e-9 - 50e-6) & (time < LOAD_STEP * 1e-9)
    after = time > LOAD_STEP * 1e-9
    late = time > time[-1] - 50e-6
    low_late, high_late = vout[late].min(), vout[late].max()
    outside = after & ((vout < low_late - SETTLED) | (vout > high_late + SETTLED))
    recovery = (time[outside][-1] - LOAD_STEP * 1e-9) if outside.any() else 0.0
    return {
        "step_vout_before_v": float(vout[before].mean()),
        "step_vout_after_v": float(vout[late].mean()),
        "step_vout_min_v": float(vout[after].min()),
        "step_recovery_us": recovery * 1e6,
    }


def supply_sweep(executable, parameters, folder):
    """Battery from 2.5 to 3.6 V over 1 ms at full load, after start-up at 2.5 V."""
    trace = folder / "supply_sweep.txt"
    model.run(executable, parameters, {**BASE, "vbat_v": 2.5, "vbat_stop_v": 3.6, "rload_ohm": 120e3,
                                       "stop_ns": 1000000, "average_ns": 900000,
                                       "trace_ns": 10, "trace": trace})
    record = read_trace(trace)
    settled = record["time"] > 100e-6
    return {
        "sweep_vout_min_v": float(record["vout"][settled].min()),
        "sweep_vout_max_v": float(record["vout"][settled].max()),
        "sweep_issued_low_pct": 100.0 * float(record["issue"][settled][:1000].mean()),
        "sweep_issued_high_pct": 100.0 * float(record["issue"][settled][-1000:].mean()),
    }


def ripple_spectrum(executable, parameters, vbat, rload, folder, label):
    """Output ripple in steady state and its strongest tone, from a 10 ns trace."""
    trace = folder / f"ripple_{label}.txt"
    model.run(executable, parameters, {**BASE, "vbat_v": vbat, "rload_ohm": rload,
                                       "stop_ns": 600000, "average_ns": 400000,
                                       "trace_ns": 10, "trace": trace})
    record = read_trace(trace)
    steady = record["time"] > 200e-6
    vout = record["vout"][steady]
    spectrum = np.abs(np.fft.rfft((vout - vout.mean()) * np.hanning(vout.size)))
    frequency = np.fft.rfftfreq(vout.size, 10e-9)
    peak = int(np.argmax(spectrum[1:])) + 1
    return {
        f"ripple_{label}_pp_mv": float(vout.max() - vout.min()) * 1e3,
        f"ripple_{label}_tone_khz": float(frequency[peak]) * 1e-3,
    }


def main():
    try:
        corner = corner_from_environment()
        parameters = characterise(corner)
        executable = model.build(corner.folder)
        folder = Path(corner.folder)
        figures = {}
        figures.update(load_step(executable, parameters, corner.vdd, folder))
        figures.update(supply_sweep(executable, parameters, folder))
        figures.update(ripple_spectrum(executable, parameters, corner.vdd, 1e12, folder, "noload"))
        figures.update(ripple_spectrum(executable, parameters, corner.vdd, 120e3, folder, "fullload"))
    except (CharacteriseError, MeasureError, model.ModelError) as error:
        print(f"models.studies: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
