from pathlib import Path

import numpy as np

from measure.topology import nodes

PERIOD = 100e-9
STEP = 1e-9
EDGE = 2e-9
VBAT = 3.0
CLOCK_DELAY = 50e-9
ENABLE_DELAY = 200e-9

# Static levels of the pump nodes. No terminal stands above its well. The nearest switch
# terminal is 0.3 V under its well (w2 in wellw), and the hold device's drain is the well
# itself, so the quiet p+ forward bias is 0 V. The bleed and release taps divide their span
# in equal steps.
QUIET = {
    "vbat": VBAT, "n1": 4.0, "n2": 5.0, "n3": 6.3, "w1": 6.5, "w2": 7.0, "wellw": 7.3,
    "gate1": 3.0, "gate2": 3.0, "gate3": 3.0, "gate4": 3.0, "gatew1": 3.0, "gatew2": 3.0,
    "gateh": 7.3, "bias1": 3.0, "sw1": 3.0, "phi1": 0.0, "phi2s": 3.0,
    "r1": 7.225, "r2": 7.15, "r3": 7.075,
    "b1t1": 6.4,
    "b2t1": 6.9167, "b2t2": 6.8333, "b2t3": 6.75, "b2t4": 6.6667, "b2t5": 6.5833,
}


# RAWFILE WRITER

def write_raw(path, vectors, title="synthetic record"):
    """Write vectors (time first) as an ngspice binary rawfile, float64 little endian."""
    names = list(vectors)
    assert names[0] == "time"
    points = len(vectors["time"])
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        if name == "time":
            lines.append(f"\t{index}\ttime\ttime")
        elif name.startswith("i"):
            lines.append(f"\t{index}\ti({name})\tcurrent")
        else:
            lines.append(f"\t{index}\tv({name})\tvoltage")
    lines.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return Path(path)


# WAVEFORM PIECES

def grid(stop, step=STEP):
    return np.arange(int(round(stop / step)) + 1) * step


def pulses(time, begins, width, high, edge=EDGE):
    """Trapezoid pulses starting to rise at each begin, crossing half height edge/2 later."""
    points, levels = [], []
    for begin in begins:
        points += [begin, begin + edge, begin + width, begin + width + edge]
        levels += [0.0, high, high, 0.0]
    if not points:
        return np.zeros_like(time)
    return np.interp(time, points, levels, left=0.0, right=0.0)


def clock(time, stop=None):
    stop = time[-1] if stop is None else stop
    begins = np.arange(CLOCK_DELAY, stop, PERIOD)
    return pulses(time, begins, PERIOD / 2, VBAT)


def clock_crossing(cycle):
    """Rising clk crossing of a cycle counted from enable (cycle 1 is the first)."""
    first = int(np.floor((ENABLE_DELAY - CLOCK_DELAY) / PERIOD)) + 1
    return CLOCK_DELAY + (first + cycle - 1) * PERIOD + EDGE / 2


def enable(time, delay=ENABLE_DELAY):
    return np.interp(time, [delay, delay + EDGE], [0.0, VBAT])


def quiet_nodes(time, given=()):
    return {name: np.full_like(time, QUIET[name]) for name in nodes() if name != "vout" and name not in given}


def dip(signal, time, start, length, level):
    """Hold signal at level for length from start."""
    signal = signal.copy()
    signal[(time >= start) & (time < start + length)] = level
    return signal


# RECORDS

BURST_CYCLES = (12, 27, 42, 57)     # clock cycles from enable that start a burst
EARLY_BURST = (6, 7, 8, 9)          # starts before the steady window and runs into it
BURST_LENGTH = 3
RISE = 300e-9
IDLE_CURRENT = 10e-6
BURST_CURRENT = 710e-6
LOAD_CURRENT = 50e-6


def regulation_record(burst_cycles=BURST_CYCLES, sampled=False):
    """Skip-mode record with a known answer.

    vout is a sawtooth from 5.96 V up to 6.04 V in 300 ns from each burst start and
    back to 5.96 V at the next, then falls to 5.90 V at the end of the run. ibat is
    710 uA for 300 ns from each burst start and 10 uA otherwise, and iload is 50 uA.
    Over whole skip periods of 15 cycles this gives 150 uA, 0.08 V ripple and an
    efficiency of 100 * 6.0 * 50 / (3.0 * 150) percent.
    """
    starts = [clock_crossing(cycle) for cycle in burst_cycles]
    stop = starts[-1] + 8 * PERIOD
    time = grid(stop)

    begins = [clock_crossing(cycle) - EDGE / 2 for cycle in EARLY_BURST]
    for start in starts:
        begins += [start - EDGE / 2 + k * PERIOD for k in range(BURST_LENGTH)]
    phi1 = pulses(time, begins, 0.45 * PERIOD, VBAT)

    points, levels = [0.0, 900e-9], [5.2, 5.95]
    for start in starts:
        points += [start, start + RISE]
        levels += [5.96, 6.04]
    points.append(stop)
    levels.append(5.90)
    vout = np.interp(time, points, levels)

    bursting = np.zeros(time.size, dtype=bool)
    for start in starts:
        bursting |= (time >= start) & (time < start + RISE)
    ibat = np.where(bursting, BURST_CURRENT, IDLE_CURRENT)

    vectors = {
        "time": time,
        "clk": clock(time),
        "en": enable(time),
        "phi1": phi1,
        "vbat": np.full_like(time, VBAT),
        "ibat": ibat,
        "vout": vout,
        "iload": np.full_like(time, LOAD_CURRENT),
        "sampled": np.full_like(time, 1.0 if sampled else 0.0),
    }
    vectors.update(quiet_nodes(time, vectors))
    return vectors


def startup_record(vout_of_time, stop=20e-6):
    time = grid(stop)
    vectors = {
        "time": time,
        "clk": clock(time),
        "en": enable(time),
        "vbat": np.full_like(time, VBAT),
        "vout": vout_of_time(time),
    }
    vectors.update(quiet_nodes(time, vectors))
    return vectors


def capability_record(periods=40, tail=60e-9):
    """Clock crossings at 51 ns + k 100 ns. iout is 200 uA until 20 ns before the
    last 20 whole periods, then one 100 uA pulse of 30 ns area per period (30 uA
    mean), and 500 uA from 20 ns after the last edge."""
    stop = CLOCK_DELAY + periods * PERIOD + tail
    time = grid(stop)
    first = CLOCK_DELAY + EDGE / 2 + (periods - 20) * PERIOD
    last = first + 20 * PERIOD
    iout = pulses(time, first + PERIOD * np.arange(20), 30e-9, 100e-6)
    iout = np.where(time < first - 20e-9, 200e-6, iout)
    iout = np.where(time > last + 20e-9, 500e-6, iout)
    return {"time": time, "clk": clock(time), "vout": np.full_like(time, 6.0), "iout": iout}
