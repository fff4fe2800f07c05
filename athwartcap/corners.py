import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from athwartcap import files

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cascode_driver.limits.toml"
KEYS = ("name", "process", "vdd", "temp", "res", "cap")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    def header(self):
        """Model sections and temperature of this corner, as deck lines."""
        return [f".lib cornerMOShv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}",
                f".lib cornerCAP.lib cap_{self.cap}",
                f".temp {self.temp:g}"]


def load(path=LIMITS):
    """The limits file as a dict."""
    path = Path(path)
    try:
        return tomllib.loads(files.read_text(path, CornerError))
    except FileNotFoundError:
        raise CornerError(f"missing limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def read(path=LIMITS):
    """Every corner of the locked limits file, in its order."""
    path = Path(path)
    entries = load(path).get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} holds no corners")
    corners = []
    for entry in entries:
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                  float(entry["temp"]), str(entry["res"]), str(entry["cap"])))
        except (TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry['name']}: {error}") from None
    return corners


@dataclass(frozen=True)
class Row:
    name: str
    figure: str                         # BENCH.NAME
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int = 0                    # mismatch samples at the first corner, judged alone


def rows(path=LIMITS):
    """Every row of the locked limits file, in its order."""
    path = Path(path)
    entries = load(path).get("spec")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path} holds no rows")
    result = []
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise CornerError(f"{path}: a row without a name or a BENCH.NAME figure: {entry}")
        bounds = []
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise CornerError(f"{path}: row {name} has a {key} that is not a number: {value!r}")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise CornerError(f"{path}: row {name} has neither min nor max")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise CornerError(f"{path}: row {name} has a samples count that is not a whole number: {samples!r}")
        result.append(Row(name, figure, bounds[0], bounds[1], bool(entry.get("stretch", False)), samples))
    return result


def find(name, path=LIMITS):
    for corner in read(path):
        if corner.name == name:
            return corner
    raise CornerError(f"{path} has no corner {name}, only {', '.join(corner.name for corner in read(path))}")


def kit_folder():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / ".spiceinit").is_file():
        raise CornerError(f"kit ngspice set-up missing: {root / '.spiceinit'}")
    return root


def prepare(folder):
    """A run folder with the kit's .spiceinit, which loads the OSDI models and the model path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_folder() / ".spiceinit", folder / ".spiceinit")
    return folder


def environment():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env
