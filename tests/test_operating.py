import copy
import re
from pathlib import Path

import pytest

from athwartcap import biasstudy, corners, design, operating, tables
from athwartcap.operating import Group, OperatingError
from athwartcap.tables import TableError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / design.FIRST_BUILD / "cascode_driver.spice"
SUPPLY = ROOT / "benches" / "supply.sp"
TT = corners.find("tt")
MODES = {"high": 0, "low": 1}

# Tolerances against ngspice; the measured differences are below a fifth of these.
CURRENT_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.02
VOLTAGE_TOLERANCE_V = 0.003
# In high mode the step source node floats on picoampere leakage and the 1 Tohm shunt; the
# tables put it 3.2 mV low there.
LEAKAGE_NODE_TOLERANCE_V = 0.01
IDD_TOLERANCE = 0.005

NODES = {"ibias": "ibias", "gate": "xdut.gp", "gate_b": "xdut.gbp", "cascode_a": "xdut.xp1",
         "cascode_b": "xdut.xp5", "vca": "xdut.vca", "lpg": "xdut.lpg", "step_source": "xdut.sp"}
PROBES = {"cs": ("xmcsp1", ("ids", "gm", "cgs", "cgsol", "cgd", "cgdol")),
          "cg": ("xmcgp1", ("ids", "gm", "cgs", "cgsol"))}


def netlist():
    assert NETLIST.is_file(), f"{NETLIST} missing: make first"
    return NETLIST.read_text()


def words(stdout, label):
    line = next((line for line in stdout.splitlines() if line.startswith(label + " ")), None)
    assert line is not None, f"no line {label} in the ngspice output"
    return [float(word) for word in line.split()[1:]]


# DIRECT NGSPICE OPERATING POINT
@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """The first driver in a supply-bench-like deck at tt, with node voltages and two leg devices."""
    assert design.first_driver()["legs"]["order"][4] == "B", "the probe of node XP5 expects group B at leg 5"
    results = {}
    text = netlist()
    for mode, low in MODES.items():
        folder = corners.prepare(tmp_path_factory.mktemp(f"direct_{mode}"))
        (folder / "driver.spice").write_text(text)
        lines = [tables.header(TT, f"* first driver operating point, {mode} mode"), ".include driver.spice",
                 ".option rshunt=1e12", f"Vdd VDD 0 {TT.vdd:g}", f"Vlow LOWPWR 0 {low * TT.vdd:g}",
                 "Ibias VDD IBIAS 700u", "Xdut INP INN OUTP OUTN VDD 0 IBIAS LOWPWR cascode_driver",
                 "Rsrc1 INP 0 50", "Rsrc2 INN 0 50", "Lfeed3 VDD OUTP 1m", "Lfeed4 VDD OUTN 1m",
                 ".control", "set num_threads=1", "op",
                 "echo nodes " + " ".join(f"$&v({node})" for node in NODES.values())]
        for label, (device, variables) in PROBES.items():
            lines.append(f"echo {label} " + " ".join(f"$&@n.xdut.{device}.n{tables.MODEL}[{variable}]"
                                                      for variable in variables))
        lines += [".endc", ".end"]
        stdout = tables.run(folder, "direct.sp", "\n".join(lines) + "\n")
        values = {"nodes": dict(zip(NODES, words(stdout, "nodes")))}
        for label, (_, variables) in PROBES.items():
            values[label] = dict(zip(variables, words(stdout, label)))
        results[mode] = values
    return results


@pytest.fixture(scope="module")
def supply_bench(tmp_path_factory):
    """benches/supply.sp at tt, with the corner header and netlist in front, as the sign-off runs it."""
    folder = corners.prepare(tmp_path_factory.mktemp("supply"))
    (folder / "driver.spice").write_text(netlist())
    body = SUPPLY.read_text().split("\n", 1)[1]
    deck = (tables.header(TT, "* supply bench at tt") + f".param vdd={TT.vdd:g}\n"
            + design.bias_text(design.first_driver()) + ".include driver.spice\n" + body)
    stdout = tables.run(folder, "supply.sp", deck)
    figures = {}
    for name in ("idd_high_ma", "idd_low_ma"):
        match = re.search(rf"^{name} = (\S+)", stdout, re.MULTILINE)
        assert match, f"no {name} in the supply bench output"
        figures[name] = float(match.group(1))
    return figures


@pytest.fixture(scope="module")
def solved():
    first = design.first_driver()
    return {mode: operating.solve(first, "tt", mode) for mode in MODES}


def per_device(group, name):
    return getattr(group, name) / group.count


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("group, probe", [("cs_a", "cs"), ("cg_a", "cg")])
def test_current_and_gm_against_ngspice(solved, direct, mode, group, probe):
    found = solved[mode].groups[group]
    measured = direct[mode][probe]
    assert per_device(found, "current") == pytest.approx(measured["ids"], rel=CURRENT_TOLERANCE)
    assert per_device(found, "gm") == pytest.approx(measured["gm"], rel=CURRENT_TOLERANCE)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("group, probe", [("cs_a", "cs"), ("cg_a", "cg")])
def test_cgs_against_ngspice(solved, direct, mode, group, probe):
    measured = direct[mode][probe]
    assert per_device(solved[mode].groups[group], "cgs") == pytest.approx(
        measured["cgs"] + measured["cgsol"], rel=CAPACITANCE_TOLERANCE)


@pytest.mark.parametrize("mode", MODES)
def test_cs_cgd_against_ngspice(solved, direct, mode):
    measured = direct[mode]["cs"]
    assert per_device(solved[mode].groups["cs_a"], "cgd") == pytest.approx(
        measured["cgd"] + measured["cgdol"], rel=CAPACITANCE_TOLERANCE)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("node", NODES)
def test_node_voltages_against_ngspice(solved, direct, mode, node):
    tolerance = LEAKAGE_NODE_TOLERANCE_V if (mode, node) == ("high", "step_source") else VOLTAGE_TOLERANCE_V
    assert solved[mode].voltages[node] == pytest.approx(direct[mode]["nodes"][node], abs=tolerance)


@pytest.mark.parametrize("mode", MODES)
def test_idd_against_the_supply_bench(solved, supply_bench, mode):
    assert solved[mode].idd * 1e3 == pytest.approx(supply_bench[f"idd_{mode}_ma"], rel=IDD_TOLERANCE)


def test_every_group_is_solved(solved):
    for point in solved.values():
        assert set(point.groups) == set(operating.GROUPS)
        assert all(group.count >= 1 and group.rg > 0 for group in point.groups.values())


def test_idd_ratio(solved):
    assert operating.idd_ratio(design.first_driver(), "tt") == pytest.approx(solved["low"].idd / solved["high"].idd,
                                                                     rel=1e-12)


# MODES
def test_group_b_is_off_in_low_mode_and_on_in_high_mode(solved):
    low, high = solved["low"], solved["high"]
    assert low.voltages["gate_b"] < 0.4
    assert low.groups["cs_b"].current < 1e-4 * low.groups["cs_a"].current
    assert per_device(high.groups["cs_b"], "current") == pytest.approx(
        per_device(high.groups["cs_a"], "current"), rel=1e-3)
    assert high.voltages["gate_b"] == pytest.approx(high.voltages["gate"], abs=1e-3)


def test_step_adds_to_the_replica_in_low_mode_only(solved):
    low, high = solved["low"], solved["high"]
    assert high.groups["step_switch"].current < 1e-9
    assert low.groups["step_switch"].current > 10e-6
    assert low.replica_ratio < high.replica_ratio
    assert high.groups["replica"].width_um == pytest.approx(10.5)
    assert low.groups["replica"].width_um == pytest.approx(10.5 + 1.25)
    assert high.groups["replica"].density == pytest.approx(350e-6 / 10.5, rel=1e-6)
    assert high.groups["replica"].rg == pytest.approx(tables.load("tt").device("replica").rg_ohm, rel=1e-9)


def test_supply_current_is_legs_bias_and_divider(solved):
    high = solved["high"]
    legs = 2 * (high.groups["cg_a"].current + high.groups["cg_b"].current)
    divider = high.idd - legs - 700e-6
    assert 0 < divider < 1e-3
    assert solved["low"].lowpwr_current > 0 and high.lowpwr_current == 0


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_other_corners_solve(corner):
    point = operating.solve(design.first_driver(), corner, "high")
    assert point.corner == corner and 30e-3 < point.idd < 50e-3


# INPUTS THAT FAIL
def test_unknown_mode():
    with pytest.raises(OperatingError, match="neither high nor low"):
        operating.solve(design.first_driver(), "tt", "medium")


def test_unknown_corner():
    with pytest.raises(corners.CornerError, match="no corner nokit"):
        operating.solve(design.first_driver(), "nokit", "high")


def test_missing_tables(tmp_path):
    with pytest.raises(TableError, match="table file missing"):
        operating.solve(design.first_driver(), "tt", "high", tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda d: d["transistor"].update(l_um=0.5), "swept at L = 0.45 um"),
    (lambda d: d["transistor"].update(finger_um=6.0), "leg finger width of 6 um"),
    (lambda d: d["replica"].update(finger_um=6.0), "finger width of 6 um"),
    (lambda d: d["replica"]["step"].update(finger_um=2.0), "step finger width of 2 um"),
    (lambda d: d["group_b_switch"].update(w_um=0.6), "switch table is swept at w = 0.5 um"),
])
def test_geometry_off_the_tables(edit, message):
    changed = copy.deepcopy(design.first_driver())
    edit(changed)
    with pytest.raises(OperatingError, match=message):
        operating.solve(changed, "tt", "high")


@pytest.mark.parametrize("cg_fingers", [9, 17])
def test_cg_legs_of_other_fingers_fail_in_both_forms(cg_fingers):
    changed = copy.deepcopy(design.first_driver())
    changed["legs"]["cg_fingers"] = cg_fingers
    book = tables.load("tt")
    for form in operating.FORMS:
        with pytest.raises(OperatingError, match=f"{cg_fingers} CG fingers to 13 CS fingers"):
            operating.parts(changed, book, form)


def test_cg_legs_named_as_wide_as_cs_legs_solve():
    changed = copy.deepcopy(design.first_driver())
    changed["legs"]["cg_fingers"] = changed["legs"]["fingers"]
    assert operating.solve(changed, "tt", "high").idd == operating.solve(design.first_driver(), "tt", "high").idd


def test_bisection_without_a_root():
    with pytest.raises(OperatingError, match="cascode node: no solution between 0 and 1 V"):
        operating.bisect(lambda node: node + 1.0, 0.0, 1.0, "cascode node")
    with pytest.raises(OperatingError, match="IBIAS node: no solution"):
        operating.refine(lambda node: node - 3.0, 0.0, 2.0, "IBIAS node")


def test_bisection_and_scan_find_the_root():
    assert operating.bisect(lambda node: node - 0.3, 0.0, 1.0, "x") == pytest.approx(0.3, abs=1e-9)
    assert operating.refine(lambda node: node ** 3 - 0.125, 0.0, 2.0, "x") == pytest.approx(0.5, abs=1e-9)


def group(rg, current):
    values = dict.fromkeys(operating.SMALL_SIGNAL, 1e-15)
    return Group(count=1, width_um=1.0, vgs=1.0, vds=1.0, vsb=0.0, current=current, rg=rg, **values)


def test_combined_gates_are_in_parallel_in_both_orders():
    for first, second in ((group(10.0, 1e-3), group(40.0, 2e-3)), (group(40.0, 2e-3), group(10.0, 1e-3))):
        both = operating.combine(first, second)
        assert both.rg == pytest.approx(8.0)
        assert both.current == pytest.approx(3e-3)
        assert both.cgs == pytest.approx(2e-15)


def test_neutralisation_capacitor_is_the_cs_cgd(direct):
    # C_N per leg at the cascode node equals the gate-drain capacitance of that leg's CS device
    from athwartcap import halfmodel, passives
    leg, side = halfmodel.neutralisation(design.first_driver())
    measured = direct["high"]["cs"]
    assert leg == pytest.approx(measured["cgd"] + measured["cgdol"], rel=CAPACITANCE_TOLERANCE)
    assert passives.capacitance(side, side, TT) == pytest.approx(leg, rel=0.01)


# SOURCE SHIFT
# A wiring table whose shift rows are all zero but the ones a test sets, so each term of the
# shift can be worked by hand against the replica's or the legs' current.
def shift_table(tmp_path, monkeypatch, values, drop=()):
    from athwartcap import backannotation, wiring
    lines = [line for line in wiring.TABLE.read_text().splitlines() if not line.startswith("shift,")]
    for side in backannotation.SIDES:
        for drawn in backannotation.DRAWN_BY:
            if drawn in drop:
                continue
            for reading in backannotation.READINGS:
                ohms = values.get((drawn, reading), 0.0)
                legs = (9, ohms * 9) if drawn == "vss:cs_source" else ("", "")
                per_leg = f"{legs[1]:.4f}" if legs[0] else ""
                lines.append(f"shift,{side},{drawn},{side},{reading},{ohms:.4f},{legs[0]},{per_leg},ohm")
    path = tmp_path / "backannotation.csv"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(wiring, "TABLE", path)
    monkeypatch.setattr(wiring, "STACK_TABLE", path)


def extracted(mode="high", wired=True):
    return operating.solve(design.first_driver(), "tt", mode, form="extracted", wired=wired)


def test_shift_belongs_to_the_extracted_form():
    with pytest.raises(OperatingError, match="belongs to the extracted form"):
        operating.solve(design.first_driver(), "tt", "high", wired=True)


def test_schematic_form_carries_no_shift():
    point = operating.solve(design.first_driver(), "tt", "high")
    assert point.voltages["source_shift"] == point.voltages["replica_bulk"] == point.voltages["cs_bulk"] == 0.0


@pytest.mark.parametrize("mode", MODES)
def test_zero_shift_keeps_the_point(tmp_path, monkeypatch, mode):
    shift_table(tmp_path, monkeypatch, {})
    assert extracted(mode).idd == pytest.approx(extracted(mode, wired=False).idd, rel=1e-12)


def test_replica_current_through_the_wiring_raises_the_legs_gates(tmp_path, monkeypatch):
    # 20 ohm per ampere of the replica: 350 uA in high mode gives 7.0 mV on both groups' gates
    shift_table(tmp_path, monkeypatch, {("vss:replica_source", "vss:replica_over_cs"): 20.0})
    point, plain = extracted(), extracted(wired=False)
    replica = point.groups["replica"].current
    assert replica == pytest.approx(350e-6, rel=1e-6)
    assert point.voltages["source_shift"] == pytest.approx(20.0 * replica, rel=1e-9)
    for name in ("cs_a", "cs_b"):
        assert point.groups[name].vgs - plain.groups[name].vgs == pytest.approx(7.0e-3, rel=1e-6)
    assert point.idd > plain.idd + 1e-3


@pytest.mark.parametrize("ohms", [-0.5, 0.5])
def test_legs_term_is_found_with_the_legs_current(tmp_path, monkeypatch, ohms):
    # The table's per leg over the design's 9 legs gives the ohms per ampere of a half's legs.
    shift_table(tmp_path, monkeypatch, {("vss:cs_source", "vss:replica_over_cs"): ohms})
    point, plain = extracted(), extracted(wired=False)
    legs = point.groups["cs_a"].current + point.groups["cs_b"].current
    assert point.voltages["source_shift"] == pytest.approx(ohms * legs, abs=1e-8)
    assert (point.idd - plain.idd) * ohms > 0


def test_replica_bulk_raises_its_gate(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {("vss:replica_source", "vss:replica_over_bulk"): 30.0})
    point, plain = extracted(), extracted(wired=False)
    replica = point.groups["replica"]
    assert replica.vsb == pytest.approx(30.0 * 350e-6, rel=1e-6)
    assert replica.current == pytest.approx(plain.groups["replica"].current, rel=1e-9)
    lift = point.voltages["replica_gate"] - point.voltages["ibias"]
    assert 0 < lift < replica.vsb
    assert point.groups["cs_a"].vgs == pytest.approx(plain.groups["cs_a"].vgs + lift, abs=1e-9)
    assert point.idd > plain.idd


def test_legs_bulk_lowers_the_legs_current(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {("vss:cs_source", "vss:cs_over_bulk"): 0.5})
    point, plain = extracted(), extracted(wired=False)
    legs = point.groups["cs_a"].current + point.groups["cs_b"].current
    assert point.groups["cs_a"].vsb == pytest.approx(0.5 * legs, abs=1e-8)
    assert point.groups["cg_a"].vsb == pytest.approx(point.voltages["cascode_a"] + 0.5 * legs, abs=1e-8)
    assert point.idd < plain.idd


def test_divider_current_through_the_wiring(tmp_path, monkeypatch):
    # 10 ohm per ampere of the VCA divider, and 10 more per ampere of the LOWPWR divider in low mode
    shift_table(tmp_path, monkeypatch, {("vss:vca_divider", "vss:replica_over_cs"): 10.0,
                                        ("vss:lowpwr_divider", "vss:replica_over_cs"): 10.0})
    high, low = extracted(), extracted("low")
    divider = high.idd - 2 * (high.groups["cg_a"].current + high.groups["cg_b"].current) - 700e-6
    assert high.voltages["source_shift"] == pytest.approx(10.0 * divider, rel=1e-6)
    assert low.voltages["source_shift"] == pytest.approx(10.0 * (divider + low.lowpwr_current), rel=1e-6)


def test_shift_terms_per_leg_follow_the_design(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {("vss:cs_source", "vss:replica_over_cs"): -0.9,
                                        ("vss:replica_source", "vss:replica_over_cs"): 20.0})
    wider = copy.deepcopy(design.first_driver())
    wider["legs"].update(group_a=10, group_b=2, order="AAAAABBAAAAA")
    first, other = operating.source_shift_ohm(design.first_driver()), operating.source_shift_ohm(wider)
    assert first["gate"]["legs"] == pytest.approx(-0.9)
    assert other["gate"]["legs"] == pytest.approx(-0.9 * 9 / 12)
    assert other["gate"]["replica"] == first["gate"]["replica"] == pytest.approx(20.0)


def test_missing_shift_row_fails(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {}, drop=("vss:vca_divider",))
    with pytest.raises(OperatingError, match="no shift row vss:vca_divider to vss:replica_over_cs"):
        extracted()


def test_design_without_a_step_needs_no_step_rows(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {}, drop=("vss:step_switch_source",))
    stepless = copy.deepcopy(design.first_driver())
    stepless["replica"]["step"]["fingers"] = 0
    assert operating.source_shift_ohm(stepless)["gate"]["step"] == 0.0
    with pytest.raises(OperatingError, match="no shift row vss:step_switch_source"):
        operating.source_shift_ohm(design.first_driver())


def test_shift_that_does_not_settle_fails():
    with pytest.raises(OperatingError, match="does not settle in 40 steps"):
        operating.settle(lambda rise: {"gate": 2 * rise["gate"] + 1e-3}, {"gate": 0.0})
    assert operating.settle(lambda rise: {"gate": 0.5 * rise["gate"] + 1e-3}, {"gate": 0.0})["gate"] == \
        pytest.approx(2e-3, abs=1e-7)


# STACKED CASCODE BIAS
# Operating points of the supply bench's circuit from ngspice, written by the bias study. The
# largest differences at three corners and both modes are 0.33 mV on IBIAS and VCA, 0.35 mV on
# the group A cascode node, 1.1 mV on the group B one and 2.3 mV on node GB (ff_cold, low mode),
# 0.021 % on idd and 0.012 % on the currents.
STACK = biasstudy.variant(design.first_driver(), "stack")
STACK_NODES = {"ibias_v": "ibias", "mirror_v": "mirror", "vca_v": "vca", "gate_b_v": "gate_b",
               "cascode_v": "cascode_a", "cascode_b_v": "cascode_b", "step_source_v": "step_source"}
STACK_CASES = [(corner, mode) for corner in biasstudy.CORNERS for mode in MODES]


@pytest.fixture(scope="module")
def stack_points():
    return biasstudy.read_stack_points()


@pytest.fixture(scope="module")
def stack_solved():
    return {(corner, mode): operating.solve(STACK, corner, mode) for corner, mode in STACK_CASES}


@pytest.mark.parametrize("corner, mode", STACK_CASES)
@pytest.mark.parametrize("column", STACK_NODES)
def test_stack_node_voltages_against_ngspice(stack_points, stack_solved, corner, mode, column):
    tolerance = LEAKAGE_NODE_TOLERANCE_V if (mode, column) == ("high", "step_source_v") else VOLTAGE_TOLERANCE_V
    found = stack_solved[corner, mode].voltages[STACK_NODES[column]]
    assert found == pytest.approx(stack_points[corner, mode][column], abs=tolerance)


@pytest.mark.parametrize("corner, mode", STACK_CASES)
def test_stack_currents_against_ngspice(stack_points, stack_solved, corner, mode):
    point, measured = stack_solved[corner, mode], stack_points[corner, mode]
    legs = point.groups["cs_a"].current + point.groups["cs_b"].current
    assert legs * 1e3 == pytest.approx(measured["legs_ma"], rel=CURRENT_TOLERANCE)
    assert point.groups["replica_cg"].current * 1e6 == pytest.approx(measured["replica_cg_ua"], rel=CURRENT_TOLERANCE)
    # The step joins the CS replica group in low mode only.
    replica = measured["replica_ua"] + (measured["step_ua"] if mode == "low" else 0.0)
    assert point.groups["replica"].current * 1e6 == pytest.approx(replica, rel=CURRENT_TOLERANCE)
    assert point.idd * 1e3 == pytest.approx(measured["idd_ma"], rel=IDD_TOLERANCE)


@pytest.mark.parametrize("corner, mode", STACK_CASES)
def test_cg_replica_carries_half_the_reference_current(stack_points, corner, mode):
    # Nothing but the two CG replicas draws DC current from IBIAS, R_BB included.
    assert stack_points[corner, mode]["replica_cg_ua"] == pytest.approx(350.0, abs=1e-3)


@pytest.mark.parametrize("corner", biasstudy.CORNERS)
def test_stack_supply_against_the_supply_bench(corner):
    from athwartcap import agreement, variants
    bench = variants.read_supply(biasstudy.STACK_SUPPLY)
    assert agreement.supply_misses(agreement.supply_model(STACK, corner), bench[corner]) == []


def test_stack_draws_no_divider_current(stack_solved):
    for point in stack_solved.values():
        legs = 2 * (point.groups["cg_a"].current + point.groups["cg_b"].current)
        assert point.idd - legs == pytest.approx(700e-6, rel=1e-9)
        assert point.voltages["ibias"] == point.voltages["vca"]
        assert point.voltages["gate"] == point.voltages["mirror"]


def test_stack_groups_and_vca_above_the_mirror(stack_solved):
    point = stack_solved["tt", "high"]
    assert set(point.groups) == set(operating.GROUPS + operating.STACK_GROUPS)
    cg = point.groups["replica_cg"]
    assert cg.vgs == pytest.approx(point.voltages["vca"] - point.voltages["mirror"], abs=1e-12)
    assert cg.vsb == pytest.approx(point.voltages["mirror"], abs=1e-12)
    assert cg.width_um == pytest.approx(10.5)
    assert "replica_cg" not in operating.solve(design.first_driver(), "tt", "high").groups


def test_stack_extracted_form_keeps_the_operating_point():
    for mode in MODES:
        schematic = operating.solve(STACK, "tt", mode)
        extracted = operating.solve(STACK, "tt", mode, form="extracted")
        assert extracted.idd == pytest.approx(schematic.idd, rel=1e-5)
        assert extracted.voltages["vca"] == schematic.voltages["vca"]


# CG REPLICA TABLE
def test_body_raised_table_is_the_near_table_at_zero_source_bulk():
    book = tables.load("tt")
    table = operating.BodyRaised(book.device("replica"), book.device("leg"))
    for quantity in ("id", "gm", "gds", "cgs", "csb"):
        assert table(quantity, 1.2, 1.2, 0.0) == pytest.approx(book.device("replica")(quantity, 1.2, 1.2, 0.0),
                                                                rel=1e-6)


def test_body_raised_current_falls_with_source_bulk():
    book = tables.load("tt")
    table = operating.BodyRaised(book.device("replica"), book.device("leg"))
    low, high = (float(table("id", 1.27, 1.27, vsb)) for vsb in (0.9, 1.1))
    assert high < low
    assert table.axes[2][-1] == pytest.approx(2.5)


def test_cg_replica_against_a_one_device_run():
    # sg13_hv_nmos w=10.5u l=0.45u ng=2 at tt, VGS = VDS = 1.27058 V, VSB = 1.0 V: ngspice op
    # gives 368.308 uA (a one-device check run, not kept). The threshold shift reads 0.13 % high,
    # where the replica table's ratio to the leg table at VSB = 0, carried up, read 0.37 % high.
    part = operating.parts(STACK, tables.load("tt"))["replica_cg"]
    assert float(part.current(1.2705824, 1.2705824, 1.0)) == pytest.approx(368.308e-6, rel=0.003)


def test_diode_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(operating, "DIODE_ROUNDS", 1)
    with pytest.raises(OperatingError, match="CG replica gate: the gate moves"):
        operating.solve(STACK, "tt", "high")


# STACK SOURCE SHIFT
def stack_extracted(mode="high", wired=True):
    return operating.solve(STACK, "tt", mode, form="extracted", wired=wired)


def test_stack_needs_no_divider_rows(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {}, drop=("vss:vca_divider",))
    assert operating.source_shift_ohm(STACK)["gate"]["divider"] == 0.0
    assert stack_extracted().idd == pytest.approx(stack_extracted(wired=False).idd, rel=1e-12)
    with pytest.raises(OperatingError, match="no shift row vss:vca_divider"):
        operating.source_shift_ohm(design.first_driver())


def test_stack_vca_rides_on_the_replica_gate(tmp_path, monkeypatch):
    # 20 ohm per ampere of the replica: 350 uA in high mode gives 7.0 mV on the legs' gates, and
    # VCA, the CG replica's gate over the CS replica's, rises with them.
    shift_table(tmp_path, monkeypatch, {("vss:replica_source", "vss:replica_over_cs"): 20.0})
    point, plain = stack_extracted(), stack_extracted(wired=False)
    assert point.voltages["source_shift"] == pytest.approx(7.0e-3, rel=1e-6)
    assert point.groups["cs_a"].vgs - plain.groups["cs_a"].vgs == pytest.approx(7.0e-3, rel=1e-6)
    assert point.voltages["vca"] - plain.voltages["vca"] == pytest.approx(7.0e-3, abs=1e-8)


def test_stack_replica_bulk_raises_both_replicas(tmp_path, monkeypatch):
    shift_table(tmp_path, monkeypatch, {("vss:replica_source", "vss:replica_over_bulk"): 30.0})
    point, plain = stack_extracted(), stack_extracted(wired=False)
    bulk = 30.0 * 350e-6
    assert point.groups["replica"].vsb == pytest.approx(bulk, rel=1e-6)
    lift = point.voltages["replica_gate"] - point.voltages["mirror"]
    assert 0 < lift < bulk
    cg, plain_cg = point.groups["replica_cg"], plain.groups["replica_cg"]
    assert cg.vsb == pytest.approx(plain_cg.vsb + lift + bulk, abs=1e-9)
    assert cg.vgs > plain_cg.vgs
    assert cg.current == pytest.approx(350e-6, rel=1e-6)


# STACK INPUTS THAT FAIL
def test_stack_without_r_vca_fails():
    broken = copy.deepcopy(STACK)
    del broken["resistors"]["r_vca"]
    with pytest.raises(OperatingError, match="stack cascode bias needs resistors r_vca"):
        operating.solve(broken, "tt", "high")


def test_divider_without_r_bot_fails():
    broken = copy.deepcopy(design.first_driver())
    del broken["resistors"]["r_bot"]
    with pytest.raises(OperatingError, match="divider cascode bias needs resistors r_bot"):
        operating.solve(broken, "tt", "high")


def test_unknown_cascode_bias_fails():
    broken = dict(STACK, cascode_bias="nokit")
    with pytest.raises(OperatingError, match="cascode bias nokit is not one of divider, stack"):
        operating.solve(broken, "tt", "high")


STACK_CASE_FILE = biasstudy.STACK_POINTS


def garbled(tmp_path, edit):
    lines = STACK_CASE_FILE.read_text().splitlines()
    path = tmp_path / "points.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "does not begin with the line of its generator"),
    (lambda lines: lines[:4] + [lines[4].replace("2.354799", "2.35x799")] + lines[5:], "ibias_v of tt high is not a number"),
    (lambda lines: lines[:4] + [lines[4].rsplit(",", 1)[0]] + lines[5:], "does not hold 14 fields"),
    (lambda lines: lines[:3] + [lines[3].replace("mirror_v", "mirror")] + lines[4:], "columns"),
    (lambda lines: lines[:5] + lines[6:], "no row for tt low"),
    (lambda lines: lines + [lines[4]], "tt high is listed twice"),
    (lambda lines: lines[:4] + [lines[4].replace("2.354799895", "nan")] + lines[5:], "not finite"),
])
def test_garbled_stack_case_file_fails(tmp_path, edit, message):
    with pytest.raises(biasstudy.BiasStudyError, match=message):
        biasstudy.read_stack_points(garbled(tmp_path, edit))


def test_missing_stack_case_file_fails(tmp_path):
    with pytest.raises(biasstudy.BiasStudyError, match="missing"):
        biasstudy.read_stack_points(tmp_path / "none.csv")
