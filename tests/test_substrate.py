import dataclasses

import numpy as np
import pytest

from athwartcap import corners, halfmodel, operating, tables
from athwartcap.halfmodel import ModelError
from athwartcap.tables import TableError

TT = corners.find("tt")
LEG = tables.DEVICES["leg"]
DEVICE_LINE = f"{tables.MODEL} w={LEG.width_um:g}u l={LEG.length_um:g}u ng={LEG.fingers}"
FREQUENCIES = (4e9, 10e9)

# The first driver's CS and CG legs at tt in high mode (operating.solve), with the bulk at ground.
BIASES = {"cs": {"d": 1.1404, "g": 1.0843, "s": 0.0}, "cg": {"d": 3.3, "g": 2.3932, "s": 1.1404}}
PORTS = {"cs": ("g", "d"), "cg": ("s", "d")}           # port 1, port 2; the third terminal is AC ground
ENTRIES = {"y22": (1, 1), "y21": (1, 0), "y12": (0, 1)}

# In the run that set these bounds (tt, tables of this tree) the network model met every entry to
# 0.10 % (CG Y22 at 4 GHz was the largest). Without the network Y22 was 13 % to 18 % off.
TOLERANCE = 0.005
WITHOUT_NETWORK_Y22 = 0.10


def numbers(stdout, label):
    line = next((line for line in stdout.splitlines() if line.startswith(label + " ")), None)
    assert line is not None, f"no line {label} in the ngspice output"
    return [float(word) for word in line.split()[1:]]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Terminal Y of one leg from an ngspice ac run, (points, 3, 3) in the order d, g, s."""
    folder = corners.prepare(tmp_path_factory.mktemp("substrate"))
    terminals = "dgs"
    lines = [tables.header(TT, "* leg admittance with the substrate network")]
    for connection, bias in BIASES.items():
        for column in terminals:
            for row in terminals:
                excite = " ac 1" if row == column else ""
                lines.append(f"V{connection}{row}{column} {connection}{row}{column} 0 dc {bias[row]}{excite}")
            lines.append(f"X{connection}{column} " + " ".join(f"{connection}{row}{column}" for row in terminals)
                         + f" 0 {DEVICE_LINE}")
    lines += [".control", "set num_threads=1", "option numdgt=10"]
    for index, frequency in enumerate(FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for connection in BIASES:
            for column in terminals:
                # Current into the device is minus the source current.
                words = [f"$&re{connection}{row}{column} $&im{connection}{row}{column}" for row in terminals]
                for row in terminals:
                    name = f"{connection}{row}{column}"
                    lines += [f"let re{name} = -real(i(v{name}))", f"let im{name} = -imag(i(v{name}))"]
                lines.append(f"echo y{index}{connection}{column} " + " ".join(words))
    lines += [".endc", ".end"]
    stdout = tables.run(folder, "substrate.sp", "\n".join(lines) + "\n")
    result = {}
    for connection in BIASES:
        matrix = np.zeros((len(FREQUENCIES), 3, 3), dtype=complex)
        for index in range(len(FREQUENCIES)):
            for column, terminal in enumerate(terminals):
                values = numbers(stdout, f"y{index}{connection}{terminal}")
                assert len(values) == 6, f"y{index}{connection}{terminal} holds {len(values)} numbers"
                matrix[index, :, column] = np.array(values[0::2]) + 1j * np.array(values[1::2])
        result[connection] = matrix
    return result


def leg_group(connection):
    book = tables.load(TT)
    data = book.data
    fingers, finger = LEG.fingers, LEG.width_um / LEG.fingers
    network = {name: tables.network_resistance(data, name, fingers, finger, LEG.length_um) for name in tables.NETWORK}
    rg = float(data["leg_rg_device"]) + float(data["leg_rg_finger"]) / fingers
    part = operating.Part(book.device("leg"), LEG.width_um, fingers, rg, network)
    bias = BIASES[connection]
    return part.group(1, bias["g"] - bias["s"], bias["d"] - bias["s"], bias["s"])


def two_port(matrix, connection):
    order = [halfmodel.TERMINALS.index({"d": "drain", "g": "gate", "s": "source"}[port])
             for port in PORTS[connection]]
    return matrix[:, order][:, :, order]


@pytest.mark.parametrize("connection", sorted(BIASES))
@pytest.mark.parametrize("entry", sorted(ENTRIES))
def test_leg_admittance_with_the_network(measured, connection, entry):
    model = two_port(halfmodel.terminal_admittance(leg_group(connection), FREQUENCIES), connection)
    reference = two_port(measured[connection], connection)
    row, column = ENTRIES[entry]
    error = np.abs(model[:, row, column] / reference[:, row, column] - 1)
    worst = int(error.argmax())
    assert error[worst] < TOLERANCE, f"{connection} {entry} at {FREQUENCIES[worst] / 1e9:g} GHz: {error[worst]:.4%}"


@pytest.mark.parametrize("connection", sorted(BIASES))
def test_drain_admittance_misses_without_the_network(measured, connection):
    model = two_port(halfmodel.terminal_admittance(leg_group(connection), FREQUENCIES, substrate=False), connection)
    reference = two_port(measured[connection], connection)
    error = np.abs(model[:, 1, 1] / reference[:, 1, 1] - 1)
    assert error.min() > WITHOUT_NETWORK_Y22


def test_network_resistances_follow_the_kit():
    data = tables.load(TT).data
    # 0.002 ohm m over the finger width, and 5000 ohm times l / w
    assert float(data["leg_rbulk"]) == pytest.approx(0.002 / 5e-6, rel=1e-9)
    assert float(data["leg_rwell"]) == pytest.approx(0.002 / 5e-6, rel=1e-9)
    assert float(data["leg_rjund"]) == pytest.approx(5000 * LEG.length_um / LEG.width_um, rel=1e-9)
    for corner in corners.read():
        other = tables.load(corner.name).data
        for name in tables.NETWORK:
            assert float(other[f"leg_{name}"]) == pytest.approx(float(data[f"leg_{name}"]), rel=1e-9)


def test_legs_in_parallel_divide_the_network():
    one, nine = leg_group("cs"), None
    book = tables.load(TT)
    part = operating.Part(book.device("leg"), LEG.width_um, LEG.fingers, one.rg,
                          {name: getattr(one, name) for name in tables.NETWORK})
    nine = part.group(9, 1.0843, 1.1404, 0.0)
    assert nine.rbulk == pytest.approx(one.rbulk / 9)
    assert nine.cjd == pytest.approx(9 * one.cjd)


# CHECKS
def copy(book, folder, **changes):
    data = dict(book.data)
    data.update(changes)
    np.savez(folder / "tt.npz", **data)
    return folder


@pytest.mark.parametrize("device", ["leg", "replica"])
def test_network_law_just_past_its_limit(tmp_path, device):
    book = tables.load(TT)
    key = f"{device}_rjund"
    copy(book, tmp_path, **{key: np.array(float(book.data[key]) * (1 + 2 * tables.NETWORK_TOLERANCE))})
    with pytest.raises(TableError, match="scaling from the leg"):
        tables.load("tt", tmp_path)


def test_network_law_just_inside_its_limit(tmp_path):
    book = tables.load(TT)
    copy(book, tmp_path, replica_rjund=np.array(float(book.data["replica_rjund"]) * (1 + tables.NETWORK_TOLERANCE / 2)))
    assert tables.load("tt", tmp_path).corner == "tt"


def test_network_resistance_that_is_not_positive(tmp_path):
    book = tables.load(TT)
    copy(book, tmp_path, leg_rwell=np.array(0.0), replica_rwell=np.array(0.0), step_rwell=np.array(0.0),
         switch_rwell=np.array(0.0))
    with pytest.raises(TableError, match="leg_rwell is 0 ohm"):
        tables.load("tt", tmp_path)


def test_network_resistance_that_varies_with_bias():
    geometry = tables.DEVICES["step"]
    shape = (2, 2, 2)
    raw = {name: np.ones(shape) for name in tables.VARIABLES + ("id",)}
    raw["lp_rbulk"][1, 1, 1] = 2.0
    with pytest.raises(TableError, match="rbulk of the swept device varies with bias"):
        tables.per_um(raw, geometry)


def test_group_without_its_network_fails():
    bare = dataclasses.replace(leg_group("cs"), rjuns=None)
    with pytest.raises(ModelError, match="carries no g_juns"):
        halfmodel.terminal_admittance(bare, FREQUENCIES)
    with pytest.raises(ModelError, match="group cs_a carries no g_juns"):
        halfmodel.group_values("cs_a", bare)


def test_combined_networks_are_in_parallel_in_both_orders():
    small = dataclasses.replace(leg_group("cs"), rbulk=100.0, cjd=1e-15)
    large = dataclasses.replace(leg_group("cs"), rbulk=400.0, cjd=3e-15)
    for first, second in ((small, large), (large, small)):
        both = operating.combine(first, second)
        assert both.rbulk == pytest.approx(80.0)
        assert both.cjd == pytest.approx(4e-15)
    assert operating.combine(small, dataclasses.replace(large, rbulk=None)).rbulk is None
