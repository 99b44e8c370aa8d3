import os
import sys
from pathlib import Path

from . import pump
from .rawfile import RawError, read

USAGE = "usage: python3 -m measure {startup,regulation,capability} [rawfile]"


def default_path(bench):
    folder = os.environ.get("SIGNOFF_DIR") or "."
    return Path(folder) / f"{bench}.raw"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2 or argv[0] not in pump.BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    bench = argv[0]
    path = Path(argv[1]) if len(argv) == 2 else default_path(bench)

    # Measure everything before printing, so a failure leaves no figure behind.
    try:
        vectors = read(path, pump.VECTORS[bench])
        result = pump.BENCHES[bench](vectors)
    except (RawError, pump.MeasureError) as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    for line in result.notes:
        print(line)
    for line in result.warnings:
        print(f"measure {bench}: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
