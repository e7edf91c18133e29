# ---------------------------------------------------------------------------
# rawfile.py  vectors from ngspice raw files
# ---------------------------------------------------------------------------

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from elbamp.measure import MeasureError

HEADER_SEARCH = 1 << 20
BINARY_MARK   = b"Binary:\n"

logging.getLogger("spicelib").setLevel(logging.ERROR)


class RawFileError(MeasureError):
    pass


def _key(name):
    # ngspice writes a voltage vector made by let as v(name), others bare
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _check_size(path, points, variables, complex_values):
    # spicelib reads lazily and accepts a header that disagrees with the
    # data, so the binary section is sized here against the header.
    with open(path, "rb") as stream:
        head = stream.read(HEADER_SEARCH)
    mark = head.find(BINARY_MARK)
    if mark < 0:
        return

    width = 16 if complex_values else 8
    expected = mark + len(BINARY_MARK) + points * variables * width
    actual = path.stat().st_size
    if actual != expected:
        raise RawFileError(
            f"{path.name} holds {actual} bytes where its header asks for {expected}")


def read_vectors(path, names, complex_values=()):
    """Return a dict of the named vectors of a one-plot raw file.

    Names match with or without a v() around them. The names listed in
    complex_values must be complex, and every other one is returned real.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path.name} is missing from {path.parent}")

    # any failure inside spicelib is a garbled file
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        points = int(raw.nPoints)
        variables = int(raw.nVariables)
        flags = str(raw.get_raw_property("Flags")).lower()
        stored = raw.get_trace_names()
    except Exception as error:
        raise RawFileError(f"{path.name} is not a readable raw file ({error})") from None

    if plots < 1 or points < 1 or not stored:
        raise RawFileError(f"{path.name} holds no data")
    if plots > 1:
        raise RawFileError(f"{path.name} holds {plots} plots, not one")
    if variables != len(stored):
        raise RawFileError(
            f"{path.name} lists {len(stored)} vectors but declares {variables}")
    is_complex = "complex" in flags
    _check_size(path, points, variables, is_complex)

    lookup = {}
    for name in stored:
        lookup.setdefault(name.lower(), name)
    for name in stored:
        lookup.setdefault(_key(name), name)

    vectors = {}
    for name in names:
        stored_name = lookup.get(name.lower(), lookup.get(_key(name)))
        if stored_name is None:
            raise RawFileError(
                f"{path.name} has no vector {name} (it has {', '.join(stored)})")
        try:
            wave = np.asarray(raw.get_trace(stored_name).get_wave())
        except Exception as error:
            raise RawFileError(f"{path.name} is not a readable raw file ({error})") from None

        if wave.size != points:
            raise RawFileError(
                f"{path.name} holds {wave.size} points of {name}, not {points}")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path.name} has a value in {name} that is not finite")

        if name in complex_values:
            if not is_complex:
                raise RawFileError(f"{path.name} holds real data, {name} must be complex")
            vectors[name] = wave.astype(complex)
        else:
            if np.iscomplexobj(wave) and np.any(wave.imag != 0.0):
                raise RawFileError(f"{path.name} holds {name} as complex, not real")
            vectors[name] = np.real(wave).astype(float)
    return vectors


def find_files(folder, pattern):
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise RawFileError(f"no file {pattern} in {folder}")
    return files
