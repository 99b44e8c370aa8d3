import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "models" / "sonrise.sv", ROOT / "models" / "testbench.sv"]

# Plusargs of the model, by the figure that carries each characterised value
PARAMETERS = {
    "model_ron_ohm": "ron_ohm",
    "model_cpump_pf": "cpump_pf",
    "model_cparasitic_pf": "cparasitic_pf",
    "model_on_time_ns": "on_time_ns",
    "model_rdivider_mohm": "rdivider_mohm",
    "model_trip_low_v": "trip_low_v",
    "model_trip_high_v": "trip_high_v",
    "model_delay_ns": "delay_ns",
}


class ModelError(Exception):
    pass


def build(folder):
    """Verilate the model into folder and return the executable."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder)
    objects = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-j", "1",
               "--top-module", "testbench", "-Mdir", str(objects), "-o", "model",
               *map(str, SOURCES)]
    with open(folder / "verilator.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    executable = objects / "model"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed, see {folder / 'verilator.log'}")
    return executable


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise ModelError(f"garbled model output: {line}") from None
    return figures


def run(executable, parameters, settings):
    """Run the model with the characterised parameters and the run settings."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {' '.join(missing)}")
    arguments = [f"+{PARAMETERS[name]}={parameters[name]:.9g}" for name in PARAMETERS]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run([str(executable), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed: {(result.stderr or result.stdout).strip()}")
    return parse(result.stdout)
