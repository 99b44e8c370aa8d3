"""Draws doc/startup.png and doc/regulation.png from the rawfiles of a sign-off run."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import rawfile  # noqa: E402

RUNS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sonrise/spec")
OUT = Path(__file__).resolve().parent


def draw(traces, title, name, band=False, until=None):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, raw in traces:
        vectors = rawfile.read(RUNS / raw, ["vout"])
        keep = vectors["time"] <= (until if until else vectors["time"][-1])
        axes.plot(vectors["time"][keep] * 1e6, vectors["vout"][keep], label=label, linewidth=1)
    if band:
        axes.axhspan(5.76, 6.24, color="0.9")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title(title)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / name)


draw([(corner, f"startup/{corner}/startup.raw") for corner in ("ss_cold", "tt", "ff_hot")],
     "Start-up at 120 kOhm and 1 nF, extracted pump", "startup.png", band=True)
draw([("no load", "regulation/tt_rload_1e12/regulation.raw"), ("50 uA", "regulation/tt_rload_120k/regulation.raw")],
     "Skip-mode regulation at tt, extracted pump", "regulation.png", until=40e-6)
