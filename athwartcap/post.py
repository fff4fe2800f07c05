import math
import os
import sys
from pathlib import Path

import numpy as np

from athwartcap import files, stability, touchstone

PORTS = 4
SWEEP_START_HZ = 100e3
SWEEP_STOP_HZ = 10e9
BAND_START_HZ = 0.1e9
POINT_HZ = 2.45e9
EDGE_TOLERANCE = 1e-9           # relative, for the 12 digits that wrdata prints
MODES = ("high", "low")


class PostError(Exception):
    pass


# WRDATA READER

def s_names(ports=PORTS):
    return [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def read_wrdata(path, ports=PORTS):
    """Frequencies and single-ended S-matrices, (n,) and (n, ports, ports).

    The file is ngspice wrdata with wr_singlescale and wr_vecnames: a line of
    names, then rows of frequency and the real and imaginary part of every vector.
    """
    path = Path(path)
    if not path.is_file():
        raise PostError(f"missing file {path}")
    text = files.read_text(path, PostError)
    if not text.strip():
        raise PostError(f"{path} is empty")
    if not text.endswith("\n"):
        raise PostError(f"{path} is truncated: the last line has no line end")
    lines = text.splitlines()

    expected = ["frequency"] + [name for name in s_names(ports) for _ in range(2)]
    header = lines[0].split()
    if header != expected:
        raise PostError(f"{path} line 1 has the names {' '.join(header[:6])} ... ({len(header)} columns), "
                        f"expected frequency S_1_1 S_1_1 ... S_{ports}_{ports} S_{ports}_{ports} "
                        f"({len(expected)} columns)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            raise PostError(f"{path} line {number} is blank")
        if len(words) != len(expected):
            raise PostError(f"{path} line {number} has {len(words)} columns, expected {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise PostError(f"{path} line {number} holds a value that is not a number: {error}") from error
        if not all(math.isfinite(value) for value in values):
            column = next(index for index, value in enumerate(values) if not math.isfinite(value))
            raise PostError(f"{path} line {number} holds a non-finite value ({words[column]}, "
                            f"column {column + 1}, {expected[column]})")
        rows.append(values)
    if not rows:
        raise PostError(f"{path} holds no data rows")

    table = np.array(rows)
    frequency = table[:, 0]
    if (np.diff(frequency) <= 0).any():
        raise PostError(f"{path} frequencies do not rise from row to row")
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(-1, ports, ports)
    return frequency, s


# BAND FIGURES

def in_band(frequency, start, stop):
    return (frequency >= start * (1 - EDGE_TOLERANCE)) & (frequency <= stop * (1 + EDGE_TOLERANCE))


def band_minimum(frequency, values, start, stop):
    """Least value over start..stop, both edges included, and its frequency."""
    inside = in_band(frequency, start, stop)
    if not inside.any():
        raise PostError(f"no sweep point between {start:g} and {stop:g} Hz")
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[index]), float(frequency[index])


def db(value):
    return 20 * math.log10(abs(value))


# SPARAM BENCH

def sparam(folder):
    """Figures of benches/sparam.sp as (name, value) pairs."""
    folder = Path(folder)
    figures = {}
    for mode in MODES:
        path = folder / f"sweep_{mode}.txt"
        frequency, s = read_wrdata(path)
        if not (frequency[0] <= SWEEP_START_HZ * (1 + EDGE_TOLERANCE)
                and frequency[-1] >= SWEEP_STOP_HZ * (1 - EDGE_TOLERANCE)):
            raise PostError(f"{path} spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                            f"expected {SWEEP_START_HZ:g} to {SWEEP_STOP_HZ:g} Hz")
        touchstone.write(folder / f"sweep_{mode}.s4p", frequency, s,
                         comment=f"sparam bench, {mode} mode; ports INP, INN, OUTP, OUTN")
        try:
            sdd, scc, _, _ = stability.mixed_mode(s)
            mu_dd = stability.mu(sdd)
            mu_cc = stability.mu(scc)
        except stability.StabilityError as error:
            raise PostError(f"{path}: {error}") from error

        for name, values, start in ((f"mu_min_{mode}", mu_dd, BAND_START_HZ),
                                    (f"mu_wide_min_{mode}", mu_dd, SWEEP_START_HZ),
                                    (f"mu_cm_min_{mode}", mu_cc, SWEEP_START_HZ)):
            least, where = band_minimum(frequency, values, start, SWEEP_STOP_HZ)
            figures[name] = least
            figures[f"{name}_ghz"] = where / 1e9

    for mode in MODES:
        path = folder / f"point_{mode}.txt"
        frequency, s = read_wrdata(path)
        if len(frequency) != 1 or frequency[0] != POINT_HZ:
            raise PostError(f"{path} holds the frequencies {', '.join(f'{value:.12g}' for value in frequency)} Hz, "
                            f"expected the single point {POINT_HZ:.12g} Hz")
        try:
            sdd = stability.mixed_mode(s)[0][0]
        except stability.StabilityError as error:
            raise PostError(f"{path}: {error}") from error
        if sdd[1, 0] == 0 or sdd[0, 0] == 0:
            raise PostError(f"{path}: differential S21 or S11 is exactly zero, so it has no value in dB")
        figures[f"s21_{mode}_db"] = db(sdd[1, 0])
        figures[f"s11_{mode}_db"] = db(sdd[0, 0])

    figures["gain_spread_db"] = abs(figures["s21_high_db"] - figures["s21_low_db"])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise PostError(f"{name} came out as {value}")
    return list(figures.items())


# COMMAND LINE

def compression(folder):
    from athwartcap import compression as bench
    from athwartcap.design import DesignError
    try:
        return bench.post(folder)
    except (bench.CompressionError, DesignError) as error:
        raise PostError(str(error)) from error


BENCHES = {"sparam": sparam, "compression": compression}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m athwartcap.post {{{'|'.join(BENCHES)}}} [FOLDER]\n"
              "FOLDER defaults to $SIGNOFF_DIR", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench} post: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[bench](folder)
    except PostError as error:
        print(f"{bench} post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
