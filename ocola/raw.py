# ============================================================================
# raw.py   Checked reading of ngspice raw files
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    """A raw file that is missing, cut short or garbled."""


def read(path, names):
    """The axis and the named traces of a raw file, as numpy arrays.

    The axis must rise strictly and every value must be finite, so a file
    whose binary part was overwritten is refused as well as a short one.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None

    # a vector made by let is written as h or v(h), depending on ngspice's settings
    known = {}
    for name in raw.get_trace_names():
        known[name.lower()] = name
        bare = re.fullmatch(r"v\((\w+)\)", name.lower())
        if bare:
            known.setdefault(bare[1], name)
    missing = [name for name in names if name.lower() not in known]
    if missing:
        raise RawError(f"{path}: no trace {', '.join(missing)} (has {', '.join(raw.get_trace_names())})")

    # spicelib reads lazily and builds the axis with the first trace it reads
    try:
        traces = {name: np.asarray(raw.get_trace(known[name.lower()]).get_wave()) for name in names}
        axis = np.real(np.asarray(raw.get_axis(), dtype=complex))
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    if len(axis) < 2:
        raise RawError(f"{path}: only {len(axis)} points")
    if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
        raise RawError(f"{path}: the axis does not rise steadily, so the file is garbled")
    for name, values in traces.items():
        if len(values) != len(axis) or not np.all(np.isfinite(values)):
            raise RawError(f"{path}: trace {name} has missing or non-finite values")
        if np.iscomplexobj(values) and not np.any(np.imag(values)) and not np.any(np.real(values)):
            raise RawError(f"{path}: trace {name} is zero everywhere")
    return axis, traces


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise RawError(f"{what}: no finite result")
    return value
