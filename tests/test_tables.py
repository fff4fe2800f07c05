import numpy as np
import pytest

from athwartcap import corners, passives, tables
from athwartcap.operating import Blend
from athwartcap.tables import TableError

TT = corners.find("tt")
LEG = tables.DEVICES["leg"]
DEVICE_LINE = f"{tables.MODEL} w={LEG.width_um:g}u l={LEG.length_um:g}u ng={LEG.fingers}"
AC_HZ = 1e8

# Mid-cell biases, where trilinear interpolation is worst: the CS and replica range at VSB near
# 0, the CG range at VSB near 1.1 V, and the body-biased subthreshold corner of the grid.
MIDPOINTS = ([(vgs, vds, 0.05) for vgs in (0.81, 0.91, 1.01, 1.11, 1.19) for vds in (0.525, 1.125, 2.225)]
             + [(vgs, vds, vsb) for vgs in (1.11, 1.21, 1.31, 1.41) for vds in (1.925, 2.225)
                for vsb in (0.95, 1.15, 1.25)]
             + [(vgs, vds, 1.05) for vgs in (0.81, 0.91, 1.01) for vds in (0.525, 1.125, 2.225)])
NEAR_BIAS = 15 + 24
INTERPOLATION_TOLERANCE = {"id": (0.01, 0.015), "gm": (0.01, 0.015), "cgs": (0.02, 0.02), "cgd": (0.02, 0.02)}


def numbers(stdout, label):
    line = next((line for line in stdout.splitlines() if line.startswith(label + " ")), None)
    assert line is not None, f"no line {label} in the ngspice output"
    return [float(word) for word in line.split()[1:]]


@pytest.fixture(scope="module")
def book():
    return tables.load("tt")


# INTERPOLATION AGAINST NGSPICE
@pytest.fixture(scope="module")
def midpoint_run(tmp_path_factory):
    folder = corners.prepare(tmp_path_factory.mktemp("midpoints"))
    lines = [tables.header(TT, "* leg device at mid-cell biases")]
    for index, (vgs, vds, vsb) in enumerate(MIDPOINTS):
        lines += [f"Vd{index} d{index} 0 {vds}", f"Vg{index} g{index} 0 {vgs}", f"Vb{index} b{index} 0 {-vsb}",
                  f"X{index} d{index} g{index} 0 b{index} {DEVICE_LINE}"]
    lines += [".control", "set num_threads=1", "op"]
    for name, variables in (("id", ["ids"]), ("gm", ["gm"]), ("cgs", ["cgs", "cgsol"]), ("cgd", ["cgd", "cgdol"])):
        terms = [" ".join(f"$&@n.x{index}.n{tables.MODEL}[{variable}]" for index in range(len(MIDPOINTS)))
                 for variable in variables]
        for part, text in enumerate(terms):
            lines.append(f"echo {name}{part} {text}")
    lines += [".endc", ".end"]
    stdout = tables.run(folder, "midpoints.sp", "\n".join(lines) + "\n")
    values = {}
    for name, parts in (("id", 1), ("gm", 1), ("cgs", 2), ("cgd", 2)):
        values[name] = sum(np.array(numbers(stdout, f"{name}{part}")) for part in range(parts)) / LEG.width_um
    return values


@pytest.mark.parametrize("quantity", sorted(INTERPOLATION_TOLERANCE))
def test_interpolation_near_the_bias(book, midpoint_run, quantity):
    vgs, vds, vsb = (np.array(column) for column in zip(*MIDPOINTS))
    looked_up = book.device("leg")(quantity, vgs, vds, vsb)
    error = np.abs(looked_up / midpoint_run[quantity] - 1)
    for points, tolerance in zip((slice(0, NEAR_BIAS), slice(NEAR_BIAS, None)), INTERPOLATION_TOLERANCE[quantity]):
        worst = int(error[points].argmax()) + points.indices(len(error))[0]
        assert error[worst] < tolerance, f"{quantity}: worst error {error[worst]:.4f} at {MIDPOINTS[worst]}"


# CAPACITANCES AGAINST AN AC RUN
@pytest.fixture(scope="module")
def admittance(tmp_path_factory):
    """Imaginary part over omega of the leg device's Y matrix at VGS = VDS = 1 V, VSB = 0."""
    folder = corners.prepare(tmp_path_factory.mktemp("admittance"))
    terminals = "dgsb"
    lines = [tables.header(TT, "* leg device admittance")]
    for column in terminals:
        for row in terminals:
            level = {"d": 1.0, "g": 1.0, "s": 0.0, "b": 0.0}[row]
            excite = " ac 1" if row == column else ""
            lines.append(f"V{row}{column} {row}{column} 0 dc {level}{excite}")
        lines.append(f"X{column} " + " ".join(f"{row}{column}" for row in terminals) + f" {DEVICE_LINE}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for column in terminals:
        # Current into the device is minus the source current.
        for row in terminals:
            lines.append(f"let y{row}{column} = -imag(i(v{row}{column}))/(2*pi*{AC_HZ:g})")
        lines.append(f"echo y{column} " + " ".join(f"$&y{row}{column}" for row in terminals))
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    stdout = tables.run(folder, "admittance.sp", text)
    matrix = {}
    for column in terminals:
        for row, value in zip(terminals, numbers(stdout, f"y{column}")):
            matrix[row + column] = value
    return matrix


@pytest.mark.parametrize("quantity, entry", [("cgs", "gs"), ("cgd", "gd"), ("cgb", "gb"), ("cdb", "bd"),
                                             ("csb", "bs")])
def test_capacitance_is_the_ac_coupling(book, admittance, quantity, entry):
    """Gate and bulk rows of the Y matrix; the gate resistance and the substrate resistors
    move the drain row, so it is not compared."""
    measured = -admittance[entry] / LEG.width_um
    assert measured > 0
    assert book.device("leg")(quantity, 1.0, 1.0, 0.0) == pytest.approx(measured, rel=0.005)


def test_gate_drain_capacitance_is_not_the_gate_source_one(book):
    leg = book.device("leg")
    assert leg("cgs", 1.0, 1.0, 0.0) > 3 * leg("cgd", 1.0, 1.0, 0.0)


def test_capacitances_are_positive_everywhere(book):
    for name in tables.DEVICES:
        for quantity in tables.CAPACITANCES:
            assert book.data[f"{name}_{quantity}"].min() > 0, f"{name} {quantity}"


# PASSIVES AGAINST NGSPICE
@pytest.fixture(scope="module")
def passive_run(tmp_path_factory):
    corner = corners.find("ff_cold")
    folder = corners.prepare(tmp_path_factory.mktemp("passive"))
    text = "\n".join([
        tables.header(corner, "* passives off the fit sizes"),
        "Vr r 0 0.1", "Vrl rl 0 0", "XR r rl 0 rppd w=0.5u l=97u b=0",
        "Vsub sub 0 dc 0 ac 1", "Vsa sa 0 0", "Vsb sb 0 0", "XS sa sb sub rppd w=0.5u l=97u b=0",
        "Vc c 0 dc 0 ac 1", "Vcl cl 0 0", "XC c cl cap_cmim w=57u l=57u",
        ".control", "set num_threads=1", "option numdgt=10", "op", "let rppd = 0.1/i(vrl)", "echo rppd $&rppd",
        "ac lin 1 1meg 1meg", "let substrate = imag(i(vsa)+i(vsb))/(2*pi*1e6)", "echo substrate $&substrate",
        "let cmim = imag(i(vcl))/(2*pi*1e6)", "echo cmim $&cmim", ".endc", ".end"]) + "\n"
    stdout = tables.run(folder, "passive.sp", text)
    return {label: numbers(stdout, label)[0] for label in ("rppd", "substrate", "cmim")}


def test_rppd_against_ngspice(passive_run):
    assert passives.resistance(0.5, 97, "ff_cold") == pytest.approx(passive_run["rppd"], rel=1e-3)


def test_rppd_substrate_against_ngspice(passive_run):
    assert passives.substrate_capacitance(0.5, 97, "ff_cold") == pytest.approx(passive_run["substrate"], rel=1e-3)


def test_cmim_against_ngspice(passive_run):
    assert passives.capacitance(57, 57, "ff_cold") == pytest.approx(passive_run["cmim"], rel=1e-3)


def test_passives_follow_their_corners():
    assert passives.resistance(1, 11.4, "ss_hot") < passives.resistance(1, 11.4, "tt") \
        < passives.resistance(1, 11.4, "ff_cold")
    assert passives.capacitance(51, 51, "ff_cold") < passives.capacitance(51, 51, "tt") \
        < passives.capacitance(51, 51, "ss_hot")


def test_cmim_side_round_trip():
    for side in (1.14, 2.6, 57.0, 75.0):
        wanted = passives.capacitance(side, side, "ss_hot")
        assert passives.cmim_side(wanted, "ss_hot") == pytest.approx(side, rel=1e-9)


def test_cmim_side_just_past_each_limit():
    smallest = passives.capacitance(1.14, 1.14, "tt")
    largest = passives.capacitance(75, 75, "tt")
    with pytest.raises(passives.PassiveError, match="outside 1.14 to 75 um"):
        passives.cmim_side(smallest * 0.999, "tt")
    with pytest.raises(passives.PassiveError, match="outside 1.14 to 75 um"):
        passives.cmim_side(largest * 1.001, "tt")
    with pytest.raises(passives.PassiveError, match="not positive"):
        passives.cmim_side(0.0, "tt")


@pytest.mark.parametrize("width, length", [(0.499, 10), (4.001, 10), (1, 0.499), (1, 200.1)])
def test_rppd_size_just_past_each_limit(width, length):
    with pytest.raises(passives.PassiveError, match="outside"):
        passives.resistance(width, length, "tt")


def test_rppd_size_at_each_limit():
    assert passives.resistance(0.5, 0.5, "tt") > passives.resistance(4, 0.5, "tt") > 0
    assert passives.resistance(0.5, 200, "tt") > passives.resistance(4, 200, "tt") > 0


# BROKEN TABLE FILES
def copy(book, folder, name="tt", **changes):
    data = dict(book.data)
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    np.savez(folder / f"{name}.npz", **data)
    return folder


def test_missing_table_file(tmp_path):
    with pytest.raises(TableError, match="table file missing.*make tables"):
        tables.load("tt", tmp_path)


def test_truncated_table_file(book, tmp_path):
    copy(book, tmp_path)
    path = tmp_path / "tt.npz"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(TableError, match="not a readable table file"):
        tables.load("tt", tmp_path)


def test_wrong_key(book, tmp_path):
    copy(book, tmp_path, leg_gm=None, leg_gain=book.data["leg_gm"])
    with pytest.raises(TableError, match=r"keys missing \['leg_gm'\], unexpected \['leg_gain'\]"):
        tables.load("tt", tmp_path)


def test_non_finite_value(book, tmp_path):
    broken = book.data["leg_cgd"].copy()
    broken[50, 20, 0] = np.nan
    copy(book, tmp_path, leg_cgd=broken)
    with pytest.raises(TableError, match="leg_cgd holds non-finite"):
        tables.load("tt", tmp_path)


def test_wrong_shape(book, tmp_path):
    copy(book, tmp_path, switch_id=book.data["switch_id"][:, :-1, :])
    with pytest.raises(TableError, match="switch_id has shape"):
        tables.load("tt", tmp_path)


def test_corner_name_that_does_not_match(book, tmp_path):
    copy(book, tmp_path, name="ss_hot")
    with pytest.raises(TableError, match="holds corner tt, expected ss_hot"):
        tables.load("ss_hot", tmp_path)


def test_bad_fit_fails(book, tmp_path):
    copy(book, tmp_path, rppd_fit=book.data["rppd_fit"] * np.array([1.01, 1.0]))
    with pytest.raises(TableError, match="rppd fit is off"):
        tables.load("tt", tmp_path)


# LOOKUPS
@pytest.mark.parametrize("vgs, vds, vsb, axis", [(3.31, 1.0, 0.0, "vgs"), (-0.01, 1.0, 0.0, "vgs"),
                                                 (1.0, 3.31, 0.0, "vds"), (1.0, 1.0, -0.01, "vsb"),
                                                 (1.0, 1.0, 2.51, "vsb")])
def test_lookup_off_the_grid(book, vgs, vds, vsb, axis):
    with pytest.raises(TableError, match=f"{axis} = .* is off the grid"):
        book.device("leg")("id", vgs, vds, vsb)


def test_lookup_on_the_edges_and_on_grid_points(book):
    leg = book.device("leg")
    assert np.isfinite(leg("id", 3.3, 3.3, 2.5))
    assert leg("id", 0.0, 0.0, 0.0) == pytest.approx(book.data["leg_id"][0, 0, 0], abs=1e-18)
    assert leg("gm", 1.0, 1.0, 0.0) == pytest.approx(book.data["leg_gm"][50, 20, 0], rel=1e-12)


def test_lookup_is_vectorised(book):
    leg = book.device("leg")
    vgs = np.array([[0.9, 1.0], [1.1, 1.2]])
    result = leg("id", vgs, 1.2, 0.3)
    assert result.shape == (2, 2)
    assert result[1, 0] == pytest.approx(leg("id", 1.1, 1.2, 0.3), rel=1e-12)


def test_unknown_quantity_and_device(book):
    with pytest.raises(TableError, match="no quantity gain"):
        book.device("leg")("gain", 1.0, 1.0, 0.0)
    with pytest.raises(TableError, match="no device table nokit"):
        book.device("nokit")


def test_blend_keeps_the_smaller_grid_in_both_orders(book):
    leg, replica = book.device("leg"), book.device("replica")
    for first, second in ((leg, replica), (replica, leg)):
        assert Blend(first, second, 0.5).axes[2][-1] == pytest.approx(0.1)


@pytest.mark.parametrize("position", [0, -1])
def test_fit_check_finds_the_worst_size_in_both_orders(position):
    measured = np.ones(4)
    fitted = np.ones(4)
    fitted[position] = 1.01
    with pytest.raises(TableError, match="off by 1.00e-02"):
        tables.check_fit("cmim", measured, fitted, 1e-3)
    tables.check_fit("cmim", measured, fitted, 0.0101)


def test_gate_resistance_split(book):
    leg = book.device("leg")
    rg = float(book.data["leg_rg_device"]) + float(book.data["leg_rg_finger"]) / LEG.fingers
    assert rg == pytest.approx(leg.rg_ohm, rel=1e-5)     # echo prints six digits
    assert 0 < float(book.data["leg_rg_finger"]) < float(book.data["leg_rg_device"])


def test_build_writes_every_corner_of_the_limits_file():
    for corner in corners.read():
        assert tables.load(corner.name).corner == corner.name
