from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


def vector_name(name):
    """Bench vector name without ngspice's v() or i() wrapper, in lower case."""
    name = name.strip().lower()
    if len(name) > 3 and name[0] in "vi" and name[1] == "(" and name[-1] == ")":
        return name[2:-1]
    return name


def read_header(path):
    with open(path, "rb") as stream:
        head = stream.read(1 << 16)

    # HEADER LINES
    fields = {}
    for marker in (b"Binary:\n", b"Values:\n"):
        end = head.find(marker)
        if end >= 0:
            break
    else:
        raise RawError(f"{path}: no Binary: or Values: line in the header")
    lines = head[:end].decode("ascii", errors="replace").splitlines()
    for line in lines:
        if line[:1] in ("\t", " ") or ":" not in line:
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()

    # REQUIRED FIELDS
    try:
        variables = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"].lower().split()
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: bad header ({error})") from None
    if variables < 2 or points < 2:
        raise RawError(f"{path}: {variables} variables and {points} points")
    if "real" not in flags or "complex" in flags:
        raise RawError(f"{path}: flags '{fields['flags']}', expected real")

    binary = marker == b"Binary:\n"
    return {
        "variables": variables,
        "points": points,
        "binary": binary,
        "data_offset": end + len(marker),
    }


def read(path, names):
    """Time and the named vectors as float arrays, keyed by bench vector name.

    Raises RawError for a missing, truncated or garbled file, a missing vector,
    a value that is not finite, or time that runs backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such rawfile")
    header = read_header(path)

    # SIZE CHECK
    # Compare the binary size with the header before parsing. A file that was cut
    # short or has a second plot appended is refused whichever traces are read.
    if header["binary"]:
        expected = header["data_offset"] + 8 * header["variables"] * header["points"]
        actual = path.stat().st_size
        if actual != expected:
            raise RawError(f"{path}: {actual} bytes, header needs {expected}")

    # HEADER PARSE
    try:
        traces = RawRead(path, dialect="ngspice", verbose=False).get_trace_names()
    except Exception as error:  # spicelib raises assorted types on a bad file
        raise RawError(f"{path}: unreadable ({error})") from None
    if len(traces) != header["variables"]:
        raise RawError(f"{path}: {len(traces)} variables, header says {header['variables']}")
    if vector_name(traces[0]) != "time":
        raise RawError(f"{path}: first variable is {traces[0]}, not time")

    # NAME LOOKUP
    lookup = {}
    for trace in traces:
        lookup.setdefault(vector_name(trace), []).append(trace)
    wanted = list(dict.fromkeys(["time", *names]))
    missing = [name for name in wanted if name not in lookup]
    if missing:
        raise RawError(f"{path}: missing vectors {' '.join(missing)}")
    doubled = [name for name in wanted if len(lookup[name]) > 1]
    if doubled:
        raise RawError(f"{path}: ambiguous vectors {' '.join(doubled)}")

    # DATA
    # Name every trace up front, because spicelib reads the whole data section again
    # for each trace that is fetched lazily.
    try:
        raw = RawRead(path, traces_to_read=[lookup[name][0] for name in wanted],
                      dialect="ngspice", verbose=False)
        columns = {name: raw.get_trace(lookup[name][0]).get_wave(0) for name in wanted}
    except Exception as error:
        raise RawError(f"{path}: unreadable data ({error})") from None
    if len(raw.plots) != 1:
        raise RawError(f"{path}: {len(raw.plots)} plots, expected one")

    vectors = {}
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            raise RawError(f"{path}: {name} is complex")
        data = data.astype(float)
        if data.shape != (header["points"],):
            raise RawError(f"{path}: {name} has {data.size} points, header says {header['points']}")
        if not np.all(np.isfinite(data)):
            raise RawError(f"{path}: {name} holds NaN or inf")
        vectors[name] = data

    # REPEATED POINTS
    # Drop the earlier of two points written at the same time, so that edges and
    # interpolation see a single value at every time.
    step = np.diff(vectors["time"])
    if np.any(step < 0):
        raise RawError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    if keep.sum() < 2:
        raise RawError(f"{path}: fewer than two distinct time points")
    return {name: data[keep] for name, data in vectors.items()}
