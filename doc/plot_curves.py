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


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in ("ss_cold", "tt", "ff_hot"):
        vectors = rawfile.read(RUNS / "startup" / corner / "startup.raw", ["vout"])
        axes.plot(vectors["time"] * 1e6, vectors["vout"], label=corner, linewidth=1)
    axes.axhspan(5.76, 6.24, color="0.9")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Start-up at 120 kOhm and 1 nF, schematic")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "startup.png")


def regulation():
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for load in ("1e12", "120k"):
        vectors = rawfile.read(RUNS / "regulation" / f"tt_rload_{load}" / "regulation.raw", ["vout"])
        keep = vectors["time"] <= 40e-6
        label = "no load" if load == "1e12" else "50 uA"
        axes.plot(vectors["time"][keep] * 1e6, vectors["vout"][keep], label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Skip-mode regulation at tt, schematic")
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "regulation.png")


startup()
regulation()
