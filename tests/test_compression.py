import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from athwartcap import compression, design, post
from athwartcap.design import Device

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "compression.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "compression_standin.spice"
STANDIN_LEVELS = CASES / "compression_levels_standin.txt"
PORTS = dict(zip(("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IBIAS", "LOWPWR"), compression.BENCH_NETS))
OMEGA = 2 * math.pi * compression.FREQUENCY


def mos(name, drain, gate, source):
    return Device(name, "sg13_hv_nmos", (drain, gate, source, "VSS"), {})


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    assert match, f"unparsed SPICE number {text!r}"
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def element_value(text, name):
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no element {name} in the deck"
    return spice_number(match.group(1))


def standin_parameters():
    match = re.search(r"^\.param\s+(.*)$", STANDIN.read_text(), re.MULTILINE)
    return {key: spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", match.group(1))}


def available_vs(drive_dbm):
    return math.sqrt(200 * 1e-3 * 10 ** (drive_dbm / 10))


# STAND-IN RUN
def reference_a():
    return design.load()["bias_current_ua"] * 1e-6


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    """The compression deck on the behavioural stand-in, as signoff would run it."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("compression_standin")
    body = DECK.read_text().split("\n", 1)[1]
    bias = design.bias_text(design.load())
    (folder / "run.sp").write_text(f"* compression bench on the stand-in\n.param vdd=3.3\n{bias}.include {STANDIN}\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "error" not in result.stdout.lower(), result.stdout[-2000:]
    return folder


def transfer_ohm():
    """Differential load voltage per unit of differential output current."""
    deck = DECK.read_text()
    assert element_value(deck, "Vblkp") == 0, "the load is no longer coupled through a 0 V source"
    choke = 1j * OMEGA * element_value(deck, "Lfeedp")
    load = element_value(deck, "Rloadp")
    return abs(choke * load / (choke + load))


def fundamental_a(vs):
    parameters = standin_parameters()
    return parameters["g1"] * vs - 0.75 * parameters["g3"] * vs ** 3


def test_ocp1db_matches_closed_form(standin_run):
    parameters = standin_parameters()
    g1, g3 = parameters["g1"], parameters["g3"]
    levels = compression.read_levels(standin_run / compression.LEVELS_FILE)
    small = available_vs(levels[0].drive_dbm)

    # 1 dB below the gain of the small-signal level: g1 - 3/4 g3 vs^2 = 10^(-1/20) (g1 - 3/4 g3 vs0^2)
    vs = math.sqrt((g1 - 10 ** (-1 / 20) * (g1 - 0.75 * g3 * small ** 2)) / (0.75 * g3))
    expected = compression.dbm((fundamental_a(vs) * transfer_ohm()) ** 2 / 200)

    drive, ocp = compression.search(levels)
    assert ocp == pytest.approx(expected, abs=0.1)
    assert drive == pytest.approx(compression.dbm(vs ** 2 / 200), abs=0.1)


def test_pae_and_supply_current_match_hand_calculation(standin_run):
    parameters = standin_parameters()
    levels = compression.read_levels(standin_run / compression.LEVELS_FILE)
    level = levels[1 + compression.BISECTION_LEVELS]
    vs = available_vs(level.drive_dbm)
    assert level.vs_v == pytest.approx(vs, rel=1e-4)

    # Iq, both outputs' i0, the design's reference current, and k vd^2 averaged (k vs^2/2 per output)
    idd = parameters["iq"] + 2 * parameters["i0"] + reference_a() + parameters["k"] * vs ** 2
    pout = (fundamental_a(vs) * transfer_ohm()) ** 2 / 200
    pin = vs ** 2 / 200
    pae = 100 * (pout - pin) / (3.3 * idd)
    assert level.idd_a == pytest.approx(idd, rel=0.01)
    assert level.pin_w == pytest.approx(pin, rel=0.01)
    assert level.pae_pct() == pytest.approx(pae, rel=0.02)


def test_stress_on_standin_run(standin_run):
    levels = compression.read_levels(standin_run / compression.LEVELS_FILE)
    vs = levels[-1].vs_v
    devices = [
        mos("MA", "NA", "NB", "VSS"),
        mos("MB", "LOWPWR", "IBIAS", "VSS"),
        Device("CX", "cap_cmim", ("LOWPWR", "INN"), {}),
    ]
    values, worst = compression.figures(standin_run, devices, PORTS)

    # NA = 1.8 + 1.2 vd, NB = 0.9 + 0.3 vd + 0.5 in low mode, IBIAS the reference current into
    # the stand-in's 1 kohm, LOWPWR 3.3 V in low mode
    ibias_v = reference_a() * 1e3
    assert values["vds_max_v"] == pytest.approx(max(1.8 + 1.2 * vs, 3.3), abs=0.005)
    assert values["vgs_max_v"] == pytest.approx(max(1.4 + 0.3 * vs, ibias_v), abs=0.005)
    assert values["vgd_max_v"] == pytest.approx(max(0.9 + 0.9 * vs, 3.3 - ibias_v), abs=0.005)
    # The capacitor sees 3.3 V plus the INN swing, which counts for no gate oxide.
    assert values["vstress_max_v"] == pytest.approx(3.3, abs=0.005)
    assert worst[1:] == ("vds", "MB", "low")


def test_post_dispatch_fails_on_empty_folder(tmp_path, capsys):
    assert post.main(["compression", str(tmp_path)]) == 1
    assert "level file missing" in capsys.readouterr().err


def netlist_part(deck):
    """The deck less its title, control section and .end."""
    body = deck.split("\n", 1)[1]
    match = re.search(r"^\.control\b.*?^\.endc\b", body, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert match, "the deck has no complete .control section"
    return body[:match.start()] + body[match.end():].replace(".end\n", "")


def test_deck_runs_klu_and_holds_no_capacitor():
    # A 1 uF blocking capacitor made KLU stop at the first time steps on the schematic netlist.
    netlist = netlist_part(DECK.read_text())
    assert re.search(r"^\.option\s+klu\s*$", netlist, re.MULTILINE | re.IGNORECASE)
    assert not re.findall(r"^c\w*\s.*$", netlist, re.MULTILINE | re.IGNORECASE)


# SCHEMATIC RUN
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
SCHEMATIC_LEVELS = [("high", -20), ("high", 0), ("low", 0)]      # levels that stopped with 1 uF


def test_levels_run_on_the_schematic(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert KIT_INIT.is_file(), f"kit .spiceinit missing: {KIT_INIT}"
    shutil.copy(KIT_INIT, tmp_path / ".spiceinit")
    (tmp_path / "driver.spice").write_text(design.subcircuit(design.load()))

    runs = "\n".join(f"""alterparam low = {int(mode == "low")}
let vs = sqrt(0.2)*10^({drive}/20)
alterparam vs = $&vs
reset
tran 6p 8.16326530612e-9 4.48979591837e-9
let stop = time[length(time) - 1]
echo "level {mode} {drive} $&stop"
destroy all""" for mode, drive in SCHEMATIC_LEVELS)
    (tmp_path / "run.sp").write_text(f"""* compression levels on the schematic
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
{design.bias_text(design.load())}.include driver.spice
{netlist_part(DECK.read_text())}
.control
set num_threads=1
{runs}
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert log.count("Using KLU") == len(SCHEMATIC_LEVELS), log[-2000:]
    assert not re.search(r"timestep too small|error", log, re.IGNORECASE), log[-2000:]

    stops = {(mode, int(drive)): float(stop) for mode, drive, stop in re.findall(r"^level (\w+) (\S+) (\S+)$", log, re.MULTILINE)}
    assert list(stops) == SCHEMATIC_LEVELS, log[-2000:]
    for level, stop in stops.items():
        assert stop == pytest.approx(8.16326530612e-9, rel=1e-6), f"{level} stopped at {stop} s"


def test_deck_connects_pins_as_the_post_expects():
    deck = DECK.read_text()
    line = next(line for line in deck.splitlines() if line.lower().startswith("xdut "))
    assert tuple(line.split()[1:-1]) == compression.BENCH_NETS
    assert not re.search(r"^\s*\.(lib|include)\b", deck, re.MULTILINE | re.IGNORECASE)


# SYNTHETIC RUN FOLDERS
def write_raw(path, vectors, points=64):
    time = np.linspace(0, compression.WINDOW, points)
    columns = {"time": time}
    for name, value in vectors.items():
        columns[name] = value(time) if callable(value) else np.full(points, float(value))
    header = ["Title: compression test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(columns)]
    table = np.column_stack(list(columns.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def level_rows(text=None):
    text = STANDIN_LEVELS.read_text() if text is None else text
    return [line.split() for line in text.splitlines() if line and not line.startswith("#")]


def write_levels(folder, rows):
    (folder / compression.LEVELS_FILE).write_text("".join(" ".join(row) + "\n" for row in rows))


def run_folder(tmp_path, high, low, rows=None):
    write_levels(tmp_path, level_rows() if rows is None else rows)
    write_raw(tmp_path / "stress_high.raw", high)
    write_raw(tmp_path / "stress_low.raw", low)
    return tmp_path


QUIET = {"v(xdut.d1)": 1.0, "v(xdut.g1)": 1.0, "v(xdut.d2)": 1.0, "v(xdut.g2)": 1.0, "v(xdut.s2)": 1.0}
PAIR = [mos("M1", "D1", "G1", "VSS"), mos("M2", "D2", "G2", "S2")]


@pytest.mark.parametrize("devices", [PAIR, PAIR[::-1]], ids=["m1_first", "m2_first"])
def test_vds_largest(tmp_path, devices):
    high = dict(QUIET, **{"v(xdut.d1)": 3.0, "v(xdut.g2)": 3.1, "v(xdut.d2)": 0.0, "v(xdut.s2)": 2.5})
    low = dict(QUIET, **{"v(xdut.d1)": 3.5})
    values, worst = compression.figures(run_folder(tmp_path, high, low), devices, PORTS)
    assert values["vstress_max_v"] == pytest.approx(3.5)
    assert worst[1:] == ("vds", "M1", "low")
    assert values["vgd_max_v"] == pytest.approx(3.1)


@pytest.mark.parametrize("devices", [PAIR, PAIR[::-1]], ids=["m1_first", "m2_first"])
def test_vgd_largest(tmp_path, devices):
    high = dict(QUIET, **{"v(xdut.d1)": 3.2, "v(xdut.g2)": 3.4, "v(xdut.d2)": 0.0, "v(xdut.s2)": 2.5})
    low = dict(QUIET, **{"v(xdut.d1)": 3.3})
    values, worst = compression.figures(run_folder(tmp_path, high, low), devices, PORTS)
    assert values["vstress_max_v"] == pytest.approx(3.4)
    assert worst[1:] == ("vgd", "M2", "high")
    assert values["vds_max_v"] == pytest.approx(3.3)


def test_stress_takes_the_difference_in_time(tmp_path):
    # Drain and source swing in antiphase, each to 3.15 V at most, so VDS reaches 3.0 V.
    swing = {"v(xdut.d2)": lambda t: 1.65 + 1.5 * np.sin(OMEGA * t),
             "v(xdut.s2)": lambda t: 1.65 - 1.5 * np.sin(OMEGA * t)}
    high = dict(QUIET, **swing)
    values, worst = compression.figures(run_folder(tmp_path, high, QUIET, ), [PAIR[1]], PORTS)
    assert values["vds_max_v"] == pytest.approx(3.0, abs=0.01)
    assert worst[1:] == ("vds", "M2", "high")


# FAILURES
def test_missing_probe_fails(tmp_path):
    devices = PAIR + [mos("M3", "D3", "G1", "VSS")]
    with pytest.raises(compression.CompressionError, match=r"no probe v\(xdut.d3\)"):
        compression.figures(run_folder(tmp_path, QUIET, QUIET), devices, PORTS)


def test_non_finite_probe_fails(tmp_path):
    low = dict(QUIET, **{"v(xdut.g2)": float("nan")})
    with pytest.raises(compression.CompressionError, match=r"non-finite value in v\(xdut.g2\)"):
        compression.figures(run_folder(tmp_path, QUIET, low), PAIR, PORTS)


def test_missing_raw_fails(tmp_path):
    run_folder(tmp_path, QUIET, QUIET)
    (tmp_path / "stress_low.raw").unlink()
    with pytest.raises(compression.CompressionError, match="waveform file missing"):
        compression.figures(tmp_path, PAIR, PORTS)


def test_truncated_raw_fails(tmp_path):
    run_folder(tmp_path, QUIET, QUIET)
    path = tmp_path / "stress_high.raw"
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(compression.CompressionError, match="bytes of data"):
        compression.figures(tmp_path, PAIR, PORTS)


def test_missing_levels_fails(tmp_path):
    with pytest.raises(compression.CompressionError, match="level file missing"):
        compression.read_levels(tmp_path / compression.LEVELS_FILE)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[3].pop(), "columns, expected"),
    (lambda rows: rows[3].__setitem__(4, "1.2.3"), "unparsed number"),
    (lambda rows: rows[3].__setitem__(5, "nan"), "non-finite"),
    (lambda rows: rows[9].__setitem__(9, "-inf"), "non-finite"),
    (lambda rows: rows[3].__setitem__(0, "mid"), "unknown mode"),
    (lambda rows: rows[3].__setitem__(1, "7"), "unknown stage"),
    (lambda rows: rows.pop(5), "do not follow"),
    (lambda rows: rows.pop(), "do not follow"),
    (lambda rows: rows[2].__setitem__(8, "-0.03"), "must be positive"),
], ids=["short_row", "unparsed", "nan", "inf", "mode", "stage", "missing_level", "missing_low", "negative_current"])
def test_garbled_levels_fail(tmp_path, edit, message):
    rows = level_rows()
    edit(rows)
    write_levels(tmp_path, rows)
    with pytest.raises(compression.CompressionError, match=message):
        compression.read_levels(tmp_path / compression.LEVELS_FILE)


def set_p1_currents(rows, spread):
    row = rows[1 + compression.BISECTION_LEVELS]
    mean = 0.05
    row[8], row[9] = f"{mean * (1 - spread / 2):.9e}", f"{mean * (1 + spread / 2):.9e}"


def test_unsteady_supply_current_fails(tmp_path):
    rows = level_rows()
    set_p1_currents(rows, 1.01 * compression.STEADY_TOLERANCE)
    with pytest.raises(compression.CompressionError, match="supply current unsteady"):
        compression.figures(run_folder(tmp_path, QUIET, QUIET, rows), PAIR, PORTS)


def test_supply_current_within_tolerance_passes(tmp_path):
    rows = level_rows()
    set_p1_currents(rows, 0.99 * compression.STEADY_TOLERANCE)
    values, _ = compression.figures(run_folder(tmp_path, QUIET, QUIET, rows), PAIR, PORTS)
    assert values["idd_p1_high_ma"] == pytest.approx(50.0)


def scale_bisection(rows, gain_db):
    """Give every bisection level the small-signal gain plus gain_db."""
    small = compression.Level(rows[0][0], int(rows[0][1]), *map(float, rows[0][2:]))
    for row in rows[1:1 + compression.BISECTION_LEVELS]:
        factor = float(row[3]) / small.vs_v * 10 ** (gain_db / 20)
        row[4], row[5] = f"{small.cos_vs * factor:.9e}", f"{small.sin_vs * factor:.9e}"


@pytest.mark.parametrize("gain_db, message", [(-0.99, "lies above"), (-1.01, "lies below")])
def test_point_outside_the_search_fails(gain_db, message):
    rows = level_rows()
    scale_bisection(rows, gain_db)
    levels = [compression.Level(row[0], int(row[1]), *map(float, row[2:])) for row in rows]
    with pytest.raises(compression.CompressionError, match=message):
        compression.search(levels)


def test_one_db_level_off_the_interpolated_drive_fails(tmp_path):
    rows = level_rows()
    for row in rows[1 + compression.BISECTION_LEVELS:]:
        row[2] = f"{float(row[2]) + 2 * compression.DRIVE_TOLERANCE_DB:.6f}"
    with pytest.raises(compression.CompressionError, match="interpolate"):
        compression.figures(run_folder(tmp_path, QUIET, QUIET, rows), PAIR, PORTS)


# SIMULATED NETLIST
CELLS = CASES / "compression_cells.spice"
CELL_PORTS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "IBIAS", "LOWPWR")


def test_netlist_devices_reads_mos_of_the_cell_only():
    devices = compression.netlist_devices(CELLS, "cascode_driver", CELL_PORTS)
    assert [device.name for device in devices] == ["X0", "X1"]
    assert devices[0].nets == ("net_1", "GP__1", "VSS__label7xt2", "VSS")
    assert devices[1].nets == ("OUTP", "vca__a1", "net_1", "VSS__label7xt3")


def test_netlist_devices_port_order_differs(tmp_path):
    with pytest.raises(compression.CompressionError, match="expected"):
        compression.netlist_devices(CELLS, "cascode_driver", CELL_PORTS[::-1])


def test_netlist_devices_missing_cell():
    with pytest.raises(compression.CompressionError, match="no complete subcircuit"):
        compression.netlist_devices(CELLS, "nocell", CELL_PORTS)


def test_netlist_devices_truncated(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(CELLS.read_text().splitlines()[:7]) + "\n")
    with pytest.raises(compression.CompressionError, match="no complete subcircuit"):
        compression.netlist_devices(path, "cascode_driver", CELL_PORTS)
