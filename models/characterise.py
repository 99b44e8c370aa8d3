import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.rawfile import RawError, read
from measure.waveform import MeasureError, clock_edges, mean, period, rising_edges

ROOT = Path(__file__).resolve().parent.parent
STAGES = 3
HOLD = 6.0                     # V, output held by the switch run
CAP_SLOPE = 1e6                # V/s, plate ramp of the capacitor probe
CAP_UNITS = 4                  # MIM units per pump cell
CLOCK_RAIL = 2.55              # V, limiter level of the clocks
WELL_GAIN = 0.6                # well-cell step over the clock swing


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                               "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(key)]
    if missing:
        raise CharacteriseError(f"not set: {' '.join(missing)}")
    corner = Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                    Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                    Path(environment["SIGNOFF_DIR"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise CharacteriseError(f"{path}: no such file")
    return corner


def run_spice(corner, name, deck, raw_names):
    """Run one deck in the corner's folder and read its rawfile."""
    corner.folder.mkdir(parents=True, exist_ok=True)
    deck_path = corner.folder / f"{name}.sp"
    log_path = corner.folder / f"{name}.log"
    raw_path = corner.folder / f"{name}.raw"
    raw_path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace").lower()
    failed = any(line.lstrip().startswith(("error", "fatal")) or "timestep too small" in line
                 or "source stepping failed" in line or "transient op" in line
                 for line in text.splitlines())
    if result.returncode != 0 or failed:
        raise CharacteriseError(f"{name}: ngspice failed, see {log_path}")
    try:
        return read(raw_path, raw_names)
    except RawError as error:
        raise CharacteriseError(f"{name}: {error}") from None


# PARKED CHAIN
# Parked clocks leave every cell at its low level, one stage above the last, and every switch
# gate on its switch's drain. w1 starts at n3's high level, which is the output, and each
# further well node one well-cell step higher. The hold gate sits on the held well.

def parked_chain(vbat, vout):
    """Pump nodes with the clocks parked and the output at vout, keyed by pump net."""
    stage = (vout - vbat) / STAGES
    swing = WELL_GAIN * min(vbat, CLOCK_RAIL)
    levels = {
        "n1": vbat,
        "n2": vbat + stage,
        "n3": vbat + 2 * stage,
        "w1": vout,
        "w2": vout + swing,
        "wellw": vout + 2 * swing,
    }
    gates = {"gate1": "n1", "gate2": "n2", "gate3": "n3", "gatew1": "w1", "gatew2": "w2", "gateh": "wellw"}
    for gate, drain in gates.items():
        levels[gate] = levels[drain]
    levels["gate4"] = vout
    return levels


def initial_conditions(levels, prefix):
    return " ".join(f"v({prefix}{name})={value:.4f}" for name, value in levels.items())


# SWITCH RUN
# Clock generator and pump chain, regulation off, output held at 6.0 V through 1 Ohm.
# The run starts from an operating point with en low, which resets the clock generator's
# flip-flops, and the .ic values hold the chain near its working levels. Under uic the
# clock generator can stall in its first picoseconds, so uic is not used.

# The drawn pump is simulated from its extraction, whose devices carry no schematic names, so
# each switch current is read as the current into the pump capacitor that it charges.
SWITCH_VECTORS = ["vbat", "clk", "phi1s", "phi2s", "sw1", "n1", "n2", "n3", "vout",
                  "idivider", "ihold", "icap"]
SWITCH_STOP = 4e-6


# Battery, clock, enable and reference of the free-running transistor runs, with reg_en low.
FREE_RUNNING_SOURCES = """vbattery battery 0 {vdd}
rbattery battery vbat 0.5
vclock clock 0 pulse(0 {vdd} 200n 1n 1n 49n 100n)
rclock clock clk 50
venable enable 0 pwl(0 0 300n 0 301n {vdd})
renable enable en 1k
vregulate regulate 0 0
rregulate regulate reg_en 1k
vreference reference 0 0.6
rreference reference vref 10k
"""


def switch_deck(corner):
    chain = initial_conditions(parked_chain(corner.vdd, HOLD), "xpump.")
    return f"""sonrise model characterisation, pump switches into {HOLD} V

.include {corner.header}
.include {corner.netlist}

* SOURCES
{FREE_RUNNING_SOURCES}
* BLOCKS, AS IN THE TOP LEVEL
xlimiter vbat 0 en vref vclk limiter
xclock vbat vclk 0 clk en reg_en cmp phi1 phi2 phi1s phi2s sw1 clockgen
xpump vbat 0 phi1 phi2 phi1s phi2s sw1 vout pump
vdivider vout top 0
xdivider top div 0 divider
xcomparator vbat 0 en vref div cmp comparator
vhold hold 0 {HOLD}
rhold vout hold 1

* CAPACITOR PROBE, ONE PUMP CELL OF MIM
vcap plate 0 pwl(0 0 1u 0 3u {CAP_SLOPE * 2e-6:g})
{chr(10).join(f"xcap{k} plate 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=36" for k in range(1, CAP_UNITS + 1))}

.ic v(vout)={HOLD} v(top)={HOLD} v(vclk)={{min(vdd,{CLOCK_RAIL})}}
+ {chain}

.save v(vbat) v(clk) v(phi1s) v(phi2s) v(sw1) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(vout)
.save i(vdivider) i(vhold) i(vcap)
.tran 0.2n {SWITCH_STOP:g}

.control
set num_threads=1
run
let n1 = v(xpump.n1)
let n2 = v(xpump.n2)
let n3 = v(xpump.n3)
let idivider = i(vdivider)
let ihold = i(vhold)
let icap = i(vcap)
write switch.raw time {" ".join(SWITCH_VECTORS)}
.endc
.end
"""


def windows(time, signal, vbat, active_low):
    """Start and end of every complete active window of a switch clock."""
    level, hysteresis = vbat / 2, 0.1 * vbat
    sign = -1.0 if active_low else 1.0
    starts = rising_edges(time, sign * signal, sign * level, hysteresis)
    ends = rising_edges(time, -sign * signal, -sign * level, hysteresis)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            pairs.append((start, later[0]))
    return pairs


def on_resistance(time, source, drain, current, start, stop):
    """Vds over Id in the tail of one transfer, once the gate has settled.

    At mid-window the transfer is often complete and Vds is at the solver's noise, and at
    ss_cold the boosted gate sags late in the window. The ratio is therefore taken over
    the body of the transfer, the samples after the current peak that carry 10 to 50 %
    of it, which is where most of the charge moves.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few samples")
    vds = np.abs(source[inside] - drain[inside])
    ids = np.abs(current[inside])
    top = int(np.argmax(ids))
    tail = np.arange(ids.size) > top
    chosen = tail & (ids > 0.1 * ids[top]) & (ids < 0.5 * ids[top])
    if chosen.sum() < 3:
        raise MeasureError(f"transfer at {start:.4g} s has no settled tail")
    return float(np.median(vds[chosen] / ids[chosen]))


def charging_current(cpump, time, node):
    """Current into a pump capacitor whose bottom plate rests, from the slope of its top plate."""
    return cpump * np.gradient(node, time)


def coth(x):
    return 1.0 / np.tanh(x)


def output_resistance(cpump, frequency, on_time, ron):
    # A transfer runs from one pump capacitor into the next through one switch, so the
    # loop holds C/2 and its time constant is Ron C / 2.
    return STAGES / (frequency * cpump) * coth(on_time / (ron * cpump))


def effective_parasitic(cpump, vbat, voc):
    """Cp per cell that makes Voc = VBAT + N VBAT C / (C + Cp)."""
    if voc <= vbat:
        raise MeasureError(f"open-circuit voltage {voc:.3g} V at or under the battery")
    return cpump * (STAGES * vbat / (voc - vbat) - 1.0)


def switch_parameters(vectors):
    time = vectors["time"]
    stop = time[-1]
    vbat = mean(time, vectors["vbat"], stop - 1e-6, stop)
    if vbat <= 1.0:
        raise MeasureError(f"battery at {vbat:.3g} V")

    # CLOCK PERIOD
    edges = clock_edges(time, vectors["clk"], vbat, stop - 1e-6)
    if edges.size < 3:
        raise MeasureError("fewer than three clock edges in the last microsecond")
    frequency = 1.0 / period(edges)

    # PUMP CAPACITOR
    cpump = -mean(time, vectors["icap"], 1.5e-6, 2.5e-6) / CAP_SLOPE
    if not 1e-12 < cpump < 100e-12:
        raise MeasureError(f"pump capacitor {cpump:.3g} F")

    # SWITCH CURRENTS
    # A switch charges the next cell's capacitor while that cell's clock rests low, so its
    # current is C dV/dt of the receiving node. Cell 4 charges the held output. The node's
    # wiring and well capacitance are left out, which reads Ron a little high.
    currents = {cell: charging_current(cpump, time, vectors[node]) for cell, node in ((1, "n1"), (2, "n2"), (3, "n3"))}
    currents[4] = vectors["ihold"]

    # SWITCH WINDOWS
    # Cells 2 and 4 conduct while phi1s is low, cell 3 while phi2s is low, cell 1 while sw1 is high.
    clocks = {1: ("sw1", False), 2: ("phi1s", True), 3: ("phi2s", True), 4: ("phi1s", True)}
    terminals = {1: ("vbat", "n1"), 2: ("n1", "n2"), 3: ("n2", "n3"), 4: ("n3", "vout")}
    ron, widths = {}, []
    for cell, (clock, active_low) in clocks.items():
        found = [pair for pair in windows(time, vectors[clock], vbat, active_low)
                 if pair[0] > stop - 1e-6 and pair[1] < stop]
        if not found:
            raise MeasureError(f"no complete {clock} window in the last microsecond")
        start, end = found[-1]
        widths.append(end - start)
        source, drain = terminals[cell]
        ron[cell] = on_resistance(time, vectors[source], vectors[drain], currents[cell], start, end)
    on_time = min(widths)

    # OUTPUT CURRENT AND EFFECTIVE PARASITIC
    # Voc follows from the measured current at 6.0 V and the Rout law. Cp is then the value
    # that gives this Voc, so it carries the wiring, well and junction capacitance and also
    # the charge lost to reverse conduction at the clock edges.
    idivider = mean(time, vectors["idivider"], stop - 1e-6, stop)
    iout = mean(time, vectors["ihold"], stop - 1e-6, stop) + idivider
    if idivider <= 0 or iout <= 0:
        raise MeasureError(f"pump current {iout:.3g} A, divider {idivider:.3g} A")
    ron_max = max(ron.values())
    rout = output_resistance(cpump, frequency, on_time, ron_max)
    voc = HOLD + iout * rout
    cparasitic = effective_parasitic(cpump, vbat, voc)
    if cparasitic < 0:
        raise MeasureError(f"pump delivers more than its law allows (Cp {cparasitic:.3g} F)")

    return {
        "model_ron_ohm": ron_max,
        "model_ron_first_ohm": ron[1],
        "model_on_time_ns": on_time * 1e9,
        "model_cpump_pf": cpump * 1e12,
        "model_cparasitic_pf": cparasitic * 1e12,
        "model_iout_6v_ua": iout * 1e6,
        "model_rdivider_mohm": HOLD / idivider * 1e-6,
        "model_frequency_mhz": frequency * 1e-6,
    }


# COMPARATOR RUN
# The divider top is driven as the output would be, the comparator is loaded by an
# inverter like the flip-flop input. A slow ramp gives the trip points, two steps the delay.

COMPARATOR_VECTORS = ["vbat", "top", "div", "cmp"]
RAMP_LOW, RAMP_HIGH = 5.90, 6.10   # V at the divider top
RAMP_TIME = 10e-6                   # 2 mV/us at the tap
WAKE = 5e-6
OVERDRIVE = 3e-3                    # V at the tap, beyond each trip point
STEP_HOLD = 2e-6


def ramp_deck(corner):
    t1 = WAKE
    t2 = t1 + RAMP_TIME
    t3 = t2 + 1e-6
    t4 = t3 + RAMP_TIME
    t5 = t4 + 1e-6
    points = [(0, RAMP_LOW), (t1, RAMP_LOW), (t2, RAMP_HIGH), (t3, RAMP_HIGH), (t4, RAMP_LOW), (t5, RAMP_LOW)]
    return comparator_deck(corner, "ramp", points, t5)


def step_deck(corner, trip_low, trip_high, ratio):
    low = (trip_low - OVERDRIVE) / ratio
    high = (trip_high + OVERDRIVE) / ratio
    t1 = WAKE
    t2 = t1 + STEP_HOLD
    points = [(0, low), (t1, low), (t1 + 1e-9, high), (t2, high), (t2 + 1e-9, low), (t2 + STEP_HOLD, low)]
    return comparator_deck(corner, "step", points, t2 + STEP_HOLD)


def comparator_deck(corner, name, points, stop):
    pwl = " ".join(f"{time:.6g} {value:.6f}" for time, value in points)
    return f"""sonrise model characterisation, comparator {name}

.include {corner.header}
.include {corner.netlist}

* SOURCES
vbattery battery 0 {{vdd}}
rbattery battery vbat 0.5
venable enable 0 pwl(0 0 500n 0 501n {{vdd}})
renable enable en 1k
vreference reference 0 0.6
rreference reference vref 10k
vtop top 0 pwl({pwl})

* DIVIDER, COMPARATOR AND ITS LOAD
xdivider top div 0 divider
xcomparator vbat 0 en vref div cmp comparator
xloadp load cmp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadn load cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_cmp cmp 0 20f ; route to the clock generator

.save v(vbat) v(top) v(div) v(cmp)
.tran 1n {stop:.6g}

.control
set num_threads=1
run
write {name}.raw time {" ".join(COMPARATOR_VECTORS)}
.endc
.end
"""


def decision_edges(vectors):
    """Falling and rising edges of the comparator output, at half the battery."""
    time, vbat = vectors["time"], vectors["vbat"][-1]
    level, hysteresis = vbat / 2, 0.1 * vbat
    falls = rising_edges(time, -vectors["cmp"], -level, hysteresis)
    rises = rising_edges(time, vectors["cmp"], level, hysteresis)
    return falls, rises


def trip_points(vectors):
    """Tap voltages at which the decision turns off (rising tap) and on (falling tap).

    The first edge in each direction is taken, because the output can ring for a few
    edges at a slow crossing.
    """
    time = vectors["time"]
    falls, rises = decision_edges(vectors)
    falls = falls[(falls > WAKE) & (falls < WAKE + RAMP_TIME)]
    rises = rises[rises > WAKE + RAMP_TIME + 1e-6]
    if falls.size == 0 or rises.size == 0:
        raise MeasureError(f"{falls.size} falling and {rises.size} rising decisions on the ramp")
    high = float(np.interp(falls[0], time, vectors["div"]))
    low = float(np.interp(rises[0], time, vectors["div"]))
    ratio = high / float(np.interp(falls[0], time, vectors["top"]))
    if not low < high:
        raise MeasureError(f"trip points {low:.4f} and {high:.4f} V out of order")
    return low, high, ratio


def decision_delay(vectors):
    """Longer of the two delays from a step past a trip point to the output's first edge."""
    falls, rises = decision_edges(vectors)
    falls = falls[(falls > WAKE) & (falls < WAKE + STEP_HOLD)]
    rises = rises[rises > WAKE + STEP_HOLD]
    if falls.size == 0 or rises.size == 0:
        raise MeasureError(f"{falls.size} falling and {rises.size} rising decisions on the steps")
    return max(falls[0] - WAKE, rises[0] - WAKE - STEP_HOLD)


def comparator_parameters(corner):
    ramp = run_spice(corner, "ramp", ramp_deck(corner), COMPARATOR_VECTORS)
    low, high, ratio = trip_points(ramp)
    step = run_spice(corner, "step", step_deck(corner, low, high, ratio), COMPARATOR_VECTORS)
    delay = decision_delay(step)
    return {
        "model_trip_low_v": low,
        "model_trip_high_v": high,
        "model_hysteresis_mv": (high - low) * 1e3,
        "model_delay_ns": delay * 1e9,
        "model_ratio": ratio,
    }


def characterise(corner):
    """Every model parameter at this corner, from the switch and comparator runs."""
    switch = run_spice(corner, "switch", switch_deck(corner), SWITCH_VECTORS)
    parameters = switch_parameters(switch)
    parameters.update(comparator_parameters(corner))
    return parameters
