from dataclasses import dataclass, field

import numpy as np

from . import waveform
from .topology import DEVICES, WELLS, SWITCHES, nodes
from .waveform import MeasureError

BAND = (5.76, 6.24)        # output band, V
STEADY_CYCLE = 8           # first clock cycle after enable that is judged
RIPPLE_BURSTS = 3          # whole bursts after the first one that the ripple needs
SAMPLE_BURSTS = 2          # bursts after the first one that a mismatch sample's band needs
FINAL_WINDOW = 2e-6        # startup output mean, s
CAPABILITY_PERIODS = 20

VECTORS = {
    "startup": ["clk", "en", "vbat", "vout"] + nodes(),
    "regulation": ["clk", "en", "phi1", "vbat", "ibat", "vout", "iload", "sampled"] + nodes(),
    "capability": ["clk", "iout"],
}


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)      # stdout lines without a figure
    warnings: list = field(default_factory=list)   # stderr lines


def node(vectors, name):
    if name == "0":
        return np.zeros_like(vectors["time"])
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the record")
    return vectors[name]


# WELL BIAS

def forward(vectors, start, stop, devices, what):
    """Largest source or drain above the body over the given devices: value, device, terminal, time."""
    worst = None
    for name, _, drain, _, source, body in devices:
        for terminal in (source, drain):
            difference = node(vectors, terminal) - node(vectors, body)
            value, when = waveform.peak(vectors["time"], difference, start, stop)
            if worst is None or value > worst[0]:
                worst = (value, name, terminal, when)
    if worst is None:
        raise MeasureError(f"no {what} in the device table")
    return worst


def well_forward(vectors, start, stop, devices=DEVICES, switches=SWITCHES):
    """Largest switch source or drain above its well."""
    chosen = [device for device in devices if device[0] in switches]
    return forward(vectors, start, stop, chosen, "switch")


def pdiff_forward(vectors, start, stop, devices=DEVICES, wells=WELLS):
    """Largest p+ source or drain above its n-well, any p device in the chain's wells."""
    chosen = [device for device in devices if device[1] == "p" and device[5] in wells]
    return forward(vectors, start, stop, chosen, "p device in the chain's wells")


# N+ DIFFUSIONS

def nplus_below(vectors, start, stop, devices=DEVICES):
    """Largest n-device source or drain below vss: value, device, terminal, time.

    A terminal on ground counts as 0 V below, so the figure is never negative.
    """
    worst = None
    for name, kind, drain, _, source, _ in devices:
        if kind != "n":
            continue
        for terminal in (source, drain):
            depth = node(vectors, "0") - node(vectors, terminal)
            value, when = waveform.peak(vectors["time"], depth, start, stop)
            if worst is None or value > worst[0]:
                worst = (value, name, "vss" if terminal == "0" else terminal, when)
    if worst is None:
        raise MeasureError("no n device in the device table")
    return worst


# DEVICE STRESS

def stress(vectors, start, stop, devices=DEVICES):
    """Worst gate, drain-source and junction voltage: figure -> (value, device, time)."""
    time = vectors["time"]
    worst = {}
    for name, kind, drain, gate, source, body in devices:
        vd, vg, vs, vb = (node(vectors, n) for n in (drain, gate, source, body))
        high, low = np.maximum(vd, vs), np.minimum(vd, vs)
        if kind == "p":
            gate_stress = high - vg
            junction = vb - low  # well to substrate is held by the w2 peak
        elif kind == "n":
            gate_stress = vg - low
            junction = high - vb
        else:
            raise MeasureError(f"{name}: unknown type {kind}")
        checks = {
            "stress_vgs_max": gate_stress,
            "stress_vds_max": np.abs(vd - vs),
            "stress_junction_max": junction,
        }
        for figure, signal in checks.items():
            value, when = waveform.peak(time, signal, start, stop)
            if figure not in worst or value > worst[figure][0]:
                worst[figure] = (value, name, when)
    return worst


def add_terminal_figures(result, vectors, start, stop, names):
    """Well, p+ and stress figures over the window, each printed under names[figure] with its worst."""
    for figure, find in (("well_forward_max", well_forward), ("pdiff_forward_max", pdiff_forward)):
        value, device, terminal, when = find(vectors, start, stop)
        result.figures[names[figure]] = value
        result.notes.append(f"worst {names[figure]}: {device} at {terminal}, {when * 1e6:.4f} us")

    for figure, (value, device, when) in stress(vectors, start, stop).items():
        result.figures[names[figure]] = value
        result.notes.append(f"worst {names[figure]}: {device} at {when * 1e6:.4f} us")


STRESS_NAMES = {name: name for name in ("well_forward_max", "pdiff_forward_max", "stress_vgs_max",
                                        "stress_vds_max", "stress_junction_max")}
FREE_NAMES = {"well_forward_max": "free_well_forward_max", "pdiff_forward_max": "free_pdiff_max",
              "stress_vgs_max": "free_vgs_max", "stress_vds_max": "free_vds_max",
              "stress_junction_max": "free_junction_max"}


def add_stress(result, vectors, start, stop, nplus_start):
    add_terminal_figures(result, vectors, start, stop, STRESS_NAMES)

    value, device, terminal, when = nplus_below(vectors, nplus_start, stop)
    result.figures["nplus_below_max"] = value
    result.notes.append(f"worst nplus_below_max: {device} at {terminal}, {when * 1e6:.4f} us")

    end = vectors["time"][-1]
    result.figures["w2_peak"] = waveform.peak(vectors["time"], vectors["w2"], start, end)[0]


def free_running(vectors, start, stop):
    """Stress and well figures of the free-running agreement run, named free_..."""
    result = Result()
    add_terminal_figures(result, vectors, start, stop, FREE_NAMES)
    return result


# BENCHES

def steady_start(vectors):
    time, vbat = vectors["time"], vectors["vbat"]
    enable = waveform.enable_time(time, vectors["en"], vbat)
    edges = waveform.clock_edges(time, vectors["clk"], vbat, enable)
    return enable, edges, waveform.cycle_start(edges, STEADY_CYCLE)


def regulation(vectors):
    result = Result()
    time, vbat, vout = vectors["time"], vectors["vbat"], vectors["vout"]
    end = time[-1]
    enable, edges, steady = steady_start(vectors)

    # BURSTS
    # The first burst after enable also recovers the droop of the wake-up, so the ripple is
    # taken from the second burst on, over whole bursts.
    pulses = waveform.rising_edges(time, vectors["phi1"], vbat / 2, 0.1 * vbat)
    starts = waveform.burst_starts(pulses[pulses > enable], waveform.period(edges))
    sampled = bool(vectors["sampled"][0] > 0.5)
    needed = SAMPLE_BURSTS if sampled else RIPPLE_BURSTS + 1
    if starts.size < needed + 1:
        raise MeasureError(f"{starts.size} bursts after enable, need the first and {needed} more")
    first, last = starts[1], starts[-1]
    result.figures["bursts"] = int(starts.size - 1)

    # OUTPUT
    result.figures["vout_min"] = -waveform.peak(time, -vout, steady, end)[0]
    result.figures["vout_max"] = waveform.peak(time, vout, steady, end)[0]

    # A mismatch sample moves the trip points, which every burst repeats, so its run is
    # judged for the band alone, over two trips.
    if sampled:
        result.notes.append("mismatch sample: band only")
        return result

    low = -waveform.peak(time, -vout, first, last)[0]
    result.figures["ripple_pp"] = waveform.peak(time, vout, first, last)[0] - low
    trough = -waveform.peak(time, -vout, enable, first)[0]
    result.figures["enable_droop_mv"] = (float(np.interp(enable, time, vout)) - trough) * 1e3

    # POWER
    ibat = vectors["ibat"]
    current = waveform.mean(time, ibat, first, last)
    if current < 0:
        raise MeasureError(f"battery current averages {current * 1e6:.4g} uA, back into vbat, in the measuring window")
    supplied = waveform.integral(time, vbat * ibat, first, last)
    delivered = waveform.integral(time, vout * vectors["iload"], first, last)
    if supplied <= 0:
        raise MeasureError("no energy drawn from vbat in the measuring window")
    if delivered > supplied:
        raise MeasureError(f"load takes {delivered * 1e9:.4g} nJ against {supplied * 1e9:.4g} nJ from vbat "
                           f"in the measuring window")
    result.figures["i_supply_ua"] = current * 1e6
    result.figures["efficiency_pct"] = 100 * delivered / supplied

    # The first cycles after enable still carry the guessed initial state of the chain, so the
    # n+ nodes are judged from the steady window like the rest.
    add_stress(result, vectors, steady, end, nplus_start=steady)
    return result


def settling_time(time, vout, start):
    """First time after start from which vout stays inside the band, or None."""
    low, high = BAND
    outside = (vout < low) | (vout > high)
    if outside[-1]:
        return None
    late = np.flatnonzero(outside & (time >= start))
    if late.size == 0:
        return start

    # Interpolate the last entry into the band.
    index = late[-1]
    edge = low if vout[index] < low else high
    fraction = (edge - vout[index]) / (vout[index + 1] - vout[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def startup(vectors):
    result = Result()
    time, vout = vectors["time"], vectors["vout"]
    end = time[-1]
    enable, _, steady = steady_start(vectors)

    if end - FINAL_WINDOW < enable:
        raise MeasureError("run ends less than 2 us after enable")
    result.figures["vout_final"] = waveform.mean(time, vout, end - FINAL_WINDOW, end)

    settled = settling_time(time, vout, enable)
    if settled is None:
        result.warnings.append("vout is outside 5.76 to 6.24 V at the end of the run, startup_us not printed")
    else:
        result.figures["startup_us"] = (settled - enable) * 1e6

    # n3 is pulled under vss at the phi1 falls of the first cycles, while the output is still
    # low, and a forward n+ junction injects into the substrate whenever it happens. The n+
    # nodes are therefore judged from enable.
    add_stress(result, vectors, steady, end, nplus_start=enable)
    return result


def capability(vectors):
    result = Result()
    time, clock = vectors["time"], vectors["clk"]

    # The capability rawfile has no vbat vector, so the clock's own swing sets the level.
    low, high = clock.min(), clock.max()
    if high - low <= 0:
        raise MeasureError("clk does not switch")
    edges = waveform.rising_edges(time, clock, (low + high) / 2, 0.1 * (high - low))
    if edges.size < CAPABILITY_PERIODS + 1:
        raise MeasureError(f"{edges.size} rising clock edges, need {CAPABILITY_PERIODS + 1}")

    start, stop = edges[-CAPABILITY_PERIODS - 1], edges[-1]
    result.figures["iout_ua"] = waveform.mean(time, vectors["iout"], start, stop) * 1e6
    return result


BENCHES = {"startup": startup, "regulation": regulation, "capability": capability}
