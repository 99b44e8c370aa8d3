import sys

import numpy as np

from measure import probes, pump
from measure.waveform import MeasureError, mean, peak

from . import model
from .characterise import (CLOCK_RAIL, FREE_RUNNING_SOURCES, ROOT, CharacteriseError, corner_from_environment,
                           characterise, initial_conditions, parked_chain, run_spice)

USAGE = "usage: python3 -m models.bench {model,agreement}"

# START-UP AT FULL LOAD
STARTUP = {"reg_en": 1, "rload_ohm": 120e3, "iload_ua": 0, "chold_pf": 1000,
           "enable_ns": 2000, "stop_ns": 200000, "average_ns": 20000}

# FREE-RUNNING AT 30 UA
AGREEMENT_LOAD = 30e-6
AGREEMENT_HOLD = 30e-12
AGREEMENT_STOP = 10e-6
AGREEMENT_AVERAGE = 3e-6
AGREEMENT = {"reg_en": 0, "rload_ohm": 1e12, "iload_ua": AGREEMENT_LOAD * 1e6,
             "chold_pf": AGREEMENT_HOLD * 1e12, "enable_ns": 2000, "stop_ns": 150000,
             "average_ns": 20000}
AGREEMENT_VECTORS = [name for name in probes.names() if name not in probes.CURRENTS]


def probe_lines(names):
    """.save lines and the control block's let lines that give each name its own vector."""
    saves = [probes.probe(name) for name in names]
    save_lines = [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    let_lines = [f"let {name} = {probes.probe(name)}" for name in names if probes.probe(name) != f"v({name})"]
    return "\n".join(save_lines), "\n".join(let_lines)


def agreement_deck(corner, vstart):
    """Whole circuit at 30 uA, regulation off, started from the model's output voltage.

    The pump starts from its parked chain below vstart, and the limiter's pass gate at vss,
    where it sits in dropout at 2.5 V, so only the output pole is left to settle.
    """
    vbat = corner.vdd
    top = {
        "vout": vstart,
        "xdut.div": 0.1 * vstart,
        "xdut.vclk": min(vbat, CLOCK_RAIL),
        "xdut.xlimiter.xcore.gate": 0.0,
    }
    initial = " ".join(f"v({name})={value:.4f}" for name, value in top.items())
    chain = initial_conditions(parked_chain(vbat, vstart), "xdut.xpump.")
    saves, lets = probe_lines(AGREEMENT_VECTORS)
    return f"""sonrise model agreement, regulation off at {AGREEMENT_LOAD * 1e6:g} uA

.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'circuits' / 'sonrise.sp'}

* SOURCES
{FREE_RUNNING_SOURCES}
* DEVICE AND LOAD
xdut vbat 0 clk en reg_en vref vout sonrise
chold vout 0 {AGREEMENT_HOLD:g}
iload vout 0 {AGREEMENT_LOAD:g}

.ic {initial}
+ {chain}

{saves}
.tran 1n {AGREEMENT_STOP:g}

.control
set num_threads=1
run
{lets}
write agreement.raw time {" ".join(AGREEMENT_VECTORS)}
.endc
.end
"""


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def model_bench(corner):
    parameters = characterise(corner)
    executable = model.build(corner.folder)
    result = model.run(executable, parameters, {"vbat_v": corner.vdd, **STARTUP})
    if "startup_us" not in result:
        raise model.ModelError(f"output not inside the band at the end of the run "
                               f"(mean {result['vout_mean_v']:.3f} V)")
    figures = dict(parameters)
    figures["model_vout_v"] = result["vout_mean_v"]
    figures["model_ripple_mv"] = (result["vout_max_v"] - result["vout_min_v"]) * 1e3
    figures["startup_us"] = result["startup_us"]
    return figures, []


def agreement_bench(corner):
    parameters = characterise(corner)
    executable = model.build(corner.folder)
    result = model.run(executable, parameters, {"vbat_v": corner.vdd, **AGREEMENT})
    vout_model = result["vout_mean_v"]

    vectors = run_spice(corner, "agreement", agreement_deck(corner, vout_model), AGREEMENT_VECTORS)
    stop = vectors["time"][-1]
    if stop < AGREEMENT_STOP * 0.999:
        raise MeasureError(f"transistor run ended at {stop:.4g} s")
    start = stop - AGREEMENT_AVERAGE
    vout_transistor = mean(vectors["time"], vectors["vout"], start, stop)
    early = mean(vectors["time"], vectors["vout"], start - AGREEMENT_AVERAGE, start)
    w2_peak, _ = peak(vectors["time"], vectors["w2"], start - AGREEMENT_AVERAGE, stop)
    free = pump.free_running(vectors, start, stop)

    figures = dict(parameters)
    figures["vout_model_v"] = vout_model
    figures["vout_transistor_v"] = vout_transistor
    figures["vout_drift_mv"] = (vout_transistor - early) * 1e3
    figures["w2_peak_v"] = w2_peak
    figures["error_pct"] = 100.0 * abs(vout_model - vout_transistor) / vout_transistor
    figures.update(free.figures)
    return figures, free.notes


BENCHES = {"model": model_bench, "agreement": agreement_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2

    # Everything is measured before anything is printed, so a failure leaves no figure.
    try:
        corner = corner_from_environment()
        figures, notes = BENCHES[argv[0]](corner)
    except (CharacteriseError, MeasureError, model.ModelError) as error:
        print(f"models.bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for value in figures.values()):
        print(f"models.bench {argv[0]}: figure not finite", file=sys.stderr)
        return 1
    print_figures(figures)
    for line in notes:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
