import math
import re
from pathlib import Path

import numpy as np

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


class TouchstoneError(ValueError):
    pass


def _ports(path):
    match = re.fullmatch(r"\.s(\d+)p", Path(path).suffix.lower())
    if not match or int(match.group(1)) < 1:
        raise TouchstoneError(f"{path}: the name must end in .sNp, with N the number of ports")
    return int(match.group(1))


def _order(ports):
    # Version 1 files list a 2-port column by column (S11 S21 S12 S22) and
    # every other port count row by row.
    if ports == 2:
        return [(0, 0), (1, 0), (0, 1), (1, 1)]
    return [(row, column) for row in range(ports) for column in range(ports)]


def _layout(ports):
    # Pairs on each line of one point: at most four a line, and from three
    # ports up each matrix row starts a new line.
    if ports <= 2:
        return [ports * ports]
    return [min(4, ports - k) for _ in range(ports) for k in range(0, ports, 4)]


def write(path, frequency, s, z0=50.0, comment=None):
    """Version 1 Touchstone in Hz, S, real and imaginary parts."""
    ports = _ports(path)
    frequency = np.asarray(frequency, float)
    s = np.asarray(s, complex)
    if s.shape != (len(frequency), ports, ports):
        raise TouchstoneError(f"{path}: expected S of shape ({len(frequency)}, {ports}, {ports}), got {s.shape}")
    lines = [f"! {line}" for line in (comment or "").splitlines()]
    lines.append(f"# Hz S RI R {z0:g}")
    order = _order(ports)
    for value, matrix in zip(frequency, s):
        words = [f"{matrix[i, j].real: .12e} {matrix[i, j].imag: .12e}" for i, j in order]
        start = 0
        for index, count in enumerate(_layout(ports)):
            chunk = " ".join(words[start:start + count])
            lines.append(f"{value:.12e} {chunk}" if index == 0 else f"  {chunk}")
            start += count
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Frequencies in Hz, S of shape (n, ports, ports) and the reference impedance."""
    path = Path(path)
    ports = _ports(path)
    if not path.is_file():
        raise TouchstoneError(f"missing file {path}")
    try:
        content = path.read_bytes()
    except OSError as error:
        raise TouchstoneError(f"{path} cannot be read: {error.strerror}") from None
    if not content.strip():
        raise TouchstoneError(f"{path} is empty")

    # Comments may hold any bytes, but the option and data lines must be ASCII.
    option = None
    numbers = []
    for number, line in enumerate(content.splitlines(), start=1):
        code = line.split(b"!", 1)[0]
        try:
            text = code.decode("ascii").strip()
        except UnicodeDecodeError as error:
            raise TouchstoneError(f"{path} line {number}: byte 0x{code[error.start]:02x} at column "
                                  f"{error.start + 1} is not ASCII text") from None
        if not text:
            continue
        if text.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{path} line {number}: a second option line")
            option = _option(path, number, text)
            continue
        if text.startswith("["):
            raise TouchstoneError(f"{path} line {number}: version 2 keywords are not read")
        if option is None:
            raise TouchstoneError(f"{path} line {number}: data before the option line")
        values = []
        for word in text.split():
            try:
                values.append(float(word))
            except ValueError:
                raise TouchstoneError(f"{path} line {number}: '{word}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{path} line {number}: a value is not finite")
        numbers.append((number, values))
    if option is None:
        raise TouchstoneError(f"{path} has no option line")

    scale, form, z0 = option
    per_point = 1 + 2 * ports * ports
    flat = [value for _, values in numbers for value in values]
    if not flat:
        raise TouchstoneError(f"{path} holds no data")
    if len(flat) % per_point:
        raise TouchstoneError(f"{path} line {numbers[-1][0]}: {len(flat)} numbers is not a whole count of "
                              f"points of {per_point} numbers for {ports} ports")
    _check_lines(path, numbers, ports)

    table = np.array(flat).reshape(-1, per_point)
    frequency = table[:, 0] * scale
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        line = numbers[(falls[0] + 1) * len(_layout(ports))][0]
        raise TouchstoneError(f"{path} line {line}: frequencies do not rise from point to point")
    first, second = table[:, 1::2], table[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    s = np.zeros((len(frequency), ports, ports), complex)
    for index, (i, j) in enumerate(_order(ports)):
        s[:, i, j] = values[:, index]
    return frequency, s, z0


def _option(path, number, text):
    words = text[1:].lower().split()
    scale, form, z0, parameter = 1e9, "ma", 50.0, "s"
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            scale = UNITS[word]
        elif word in ("ri", "ma", "db"):
            form = word
        elif word in ("s", "y", "z", "h", "g"):
            parameter = word
        elif word == "r" and index + 1 < len(words):
            try:
                z0 = float(words[index + 1])
            except ValueError:
                raise TouchstoneError(f"{path} line {number}: reference '{words[index + 1]}' is not a number") from None
            index += 1
        else:
            raise TouchstoneError(f"{path} line {number}: unknown option '{word}'")
        index += 1
    if parameter != "s":
        raise TouchstoneError(f"{path} line {number}: only S-parameters are read, not {parameter.upper()}")
    if not z0 > 0:
        raise TouchstoneError(f"{path} line {number}: reference impedance {z0:g} is not positive")
    return scale, form, z0


def _check_lines(path, numbers, ports):
    layout = _layout(ports)
    for index, (number, values) in enumerate(numbers):
        position = index % len(layout)
        count = 2 * layout[position] + (1 if position == 0 else 0)
        if len(values) != count:
            raise TouchstoneError(f"{path} line {number} has {len(values)} numbers, expected {count}")
