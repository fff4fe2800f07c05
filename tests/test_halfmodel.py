from types import SimpleNamespace

import numpy as np
import pytest

from athwartcap import halfmodel, passives, routh
from athwartcap.halfmodel import Structure


def simple_values(**changes):
    """Round values of one half, near the first driver at tt."""
    values = {}
    for group, scale in (("cs_a", 8), ("cg_a", 8), ("cs_b", 1), ("cg_b", 1)):
        values.update({f"gm_{group}": 8e-3 * scale, f"gmb_{group}": 1.5e-3 * scale if group[1] == "g" else 0.0,
                       f"gds_{group}": 2e-4 * scale, f"cgs_{group}": 100e-15 * scale,
                       f"cgd_{group}": 18e-15 * scale, f"cgb_{group}": 5e-15 * scale,
                       f"cdb_{group}": 12e-15 * scale, f"csb_{group}": 15e-15 * scale,
                       f"cm_{group}": 25e-15 * scale, f"gg_{group}": scale / 37.0})
        # substrate network of the full model's legs
        values.update({f"cdd_{group}": 28e-15 * scale, f"cjd_{group}": 10e-15 * scale,
                       f"cjs_{group}": 13e-15 * scale, f"cbd_{group}": 0.2e-15 * scale,
                       f"cbs_{group}": 14e-15 * scale, f"cbg_{group}": 8e-15 * scale,
                       f"cdb_channel_{group}": 6.5e-15 * scale, f"g_bulk_{group}": scale / 400.0,
                       f"g_well_{group}": scale / 400.0, f"g_juns_{group}": scale / 35.0,
                       f"g_jund_{group}": scale / 35.0})
    values.update({"gm_replica": 8e-3, "gmb_replica": 0.0, "gds_replica": 2e-4, "cgs_replica": 15e-15,
                   "cgd_replica": 3e-15, "cgb_replica": 1e-15, "cdb_replica": 3e-15, "csb_replica": 0.0,
                   "cm_replica": 4e-15, "gg_replica": 1 / 200.0})
    values.update(g_port=1 / 50, c_in=4.9e-12, g_b=1 / 450, c_rb=2e-15, c_ac=1.9e-12, g_bb=1 / 50e3,
                  c_rbb=5e-15, g_sw=1e-12, c_sw=1e-15, g_f=1 / 3000, c_f=3.9e-12, c_rf=2e-15,
                  c_n=10.6e-15, c_na=0.0, c_nb=0.0, g_sh=1 / 400, c_rsh=6e-15, l_feed=1e-3, c_block=1e-6,
                  g_vca=1 / 40e3, c_vca=4.9e-12)
    values.update(changes)
    return values


def zero_capacitance(values):
    return {key: (0.0 if key.startswith("c") and key != "c_block" else value) for key, value in values.items()}


# DEGREE AND STRUCTURE

@pytest.mark.parametrize("kind", halfmodel.KINDS)
@pytest.mark.parametrize("placement", halfmodel.PLACEMENTS)
def test_core_is_fourth_order(kind, placement):
    structure = Structure(kind=kind, level="core", placement=placement)
    coefficients = halfmodel.core_denominator(structure)(simple_values())
    assert len(coefficients) == 5
    result = routh.routh(coefficients)
    roots = np.roots(coefficients[::-1])
    assert result.rhp_roots == int(np.sum(roots.real > 0))


@pytest.mark.parametrize("kind", halfmodel.KINDS)
@pytest.mark.parametrize("mode", halfmodel.MODES)
def test_full_degree_is_the_state_count(kind, mode):
    structure = Structure(kind=kind, mode=mode)
    network = halfmodel.network(structure)
    coefficients, degree, origin, roots = halfmodel.characteristic(network, simple_values())
    assert degree == network.states()
    assert origin == 0
    assert routh.routh(coefficients).rhp_roots == int(np.sum(roots.real > 0))


def test_feedback_node_without_resistor_is_an_origin_root():
    # With R_F open, the feedback node touches only C_F and the resistor's substrate capacitance.
    structure = Structure(feedback=False)
    verdicts = halfmodel.stability_verdicts(structure, simple_values())
    assert verdicts.origin == 1
    assert verdicts.degree == verdicts.states
    assert verdicts.full.verdict != routh.UNDECIDED


@pytest.mark.parametrize("kind", halfmodel.KINDS)
def test_core_origin_root_is_reported(kind):
    # The core's feedback node is held by C_F alone with R_F open, so its denominator loses one
    # zero coefficient, which is counted like the full model's.
    closed = halfmodel.stability_verdicts(Structure(kind, feedback=True), simple_values())
    open_feedback = halfmodel.stability_verdicts(Structure(kind, feedback=False), simple_values())
    assert (closed.core_origin, open_feedback.core_origin) == (0, 1)
    assert open_feedback.core.verdict != routh.UNDECIDED
    coefficients = halfmodel.core_denominator(halfmodel.core_of(Structure(kind, feedback=False)))(simple_values())
    assert len(coefficients) == 4 and coefficients[0] != 0


def test_core_origin_count_against_the_structure_fails(monkeypatch):
    structure = Structure("dm", "core", feedback=False)
    monkeypatch.setattr(halfmodel.network(structure), "origin_roots", lambda: 2)
    with pytest.raises(halfmodel.ModelError, match=r"1 zero low-order coefficient\(s\), but the structure forces 2"):
        halfmodel._core_symbolic.__wrapped__(structure)


def test_unknown_structure_fails():
    with pytest.raises(halfmodel.ModelError, match="nokit"):
        halfmodel.build(Structure(kind="nokit"))


# HAND CALCULATIONS

def test_core_gain_without_capacitance():
    # The gate sees only the source, so it sits at 2 V for a 2 V source, and R_F feeds no
    # current without C_F. The CG passes
    # (gm + gmb) / (gm + gmb + gds_cs) of the CS current into the port.
    values = zero_capacitance(simple_values())
    s = halfmodel.sparameters(Structure(level="core"), values, [1e6])[0]
    gm, gds = values["gm_cs_a"], values["gds_cs_a"]
    through = values["gm_cg_a"] + values["gmb_cg_a"]
    # the CG's own gds feeds the port from the cascode node as well
    load = values["g_port"]
    gds_cg = values["gds_cg_a"]
    # nodal solution of the two-node cascode with the port at the output
    matrix = np.array([[gds + through + gds_cg, -gds_cg], [-(through + gds_cg), gds_cg + load]])
    cascode, out = np.linalg.solve(matrix, [-gm * 2.0, 0.0])
    assert s[0, 0] == pytest.approx(1.0)
    assert s[1, 0] == pytest.approx(out, rel=1e-9)
    assert s[1, 0].real < 0
    # about -gm 2 / g_port when the cascode is ideal
    assert abs(s[1, 0]) == pytest.approx(2 * gm / load, rel=0.05)


def test_cross_coupled_capacitor_is_negative_in_differential_mode():
    # From the output, C_N lowers the input capacitance seen in differential mode (Miller with
    # a positive gain) and raises it in common mode.
    def input_capacitance(kind, c_n):
        values = simple_values(c_n=c_n, c_in=1e-6)
        s11 = halfmodel.sparameters(Structure(kind=kind), values, [100e6])[0, 0, 0]
        admittance = (1 - s11) / (1 + s11) / 50
        return admittance.imag / (2 * np.pi * 100e6)

    dm_change = input_capacitance("dm", 60e-15) - input_capacitance("dm", 0.0)
    cm_change = input_capacitance("cm", 60e-15) - input_capacitance("cm", 0.0)
    assert dm_change < 0 < cm_change


def test_sweep_grid_is_the_benches():
    frequency = halfmodel.sweep_frequencies()
    assert len(frequency) == 251
    assert frequency[0] == pytest.approx(100e3) and frequency[-1] == pytest.approx(10e9)
    assert frequency[50] == pytest.approx(1e6)


# NEUTRALISATION SHARE

def share_point(side_um):
    """An operating point whose CS gate-drain capacitance is that of a square cap_cmim of side_um at tt."""
    cgd = passives.capacitance(side_um, side_um, "tt")
    return SimpleNamespace(groups={"cs_a": SimpleNamespace(cgd=cgd), "cs_b": SimpleNamespace(cgd=0.0)})


LEG = {"legs": {"group_a": 1, "group_b": 0}}


def test_share_just_over_the_area_floor_is_drawn():
    # 1.15 um is the least side on the 0.01 um grid at or above 1.30 um2 (1.3225 um2)
    leg, side = halfmodel.neutralisation_of(share_point(1.15), LEG)
    assert side == pytest.approx(1.15) and side * side > passives.CMIM_SHARE_UM2
    assert leg == pytest.approx(passives.capacitance(1.15, 1.15, "tt"))


@pytest.mark.parametrize("side_um", [1.14, 1.1402])
def test_share_under_the_area_floor_fails(side_um):
    # 1.14 um, the kit's least side, is 1.2996 um2. A wanted side of 1.1402 um (1.3001 um2) is
    # drawn at 1.14 um on the grid and fails as well.
    with pytest.raises(halfmodel.ModelError, match=r"cap_cmim of 1\.14 um \(1\.2996 um2\), under the 1\.30 um2"):
        halfmodel.neutralisation_of(share_point(side_um), LEG)


# BAND MINIMUM

def test_band_minimum_unequal_in_both_orders():
    frequency = np.array([1e8, 1e9, 1e10])
    assert halfmodel.band_minimum(frequency, np.array([1.2, 1.1, 1.3]), 1e8, 1e10) == (1.1, 1e9)
    assert halfmodel.band_minimum(frequency, np.array([1.1, 1.2, 1.3]), 1e8, 1e10) == (1.1, 1e8)
    assert halfmodel.band_minimum(frequency, np.array([1.3, 1.2, 1.1]), 1e8, 1e10) == (1.1, 1e10)


def test_band_minimum_edges():
    frequency = np.array([0.99e8, 1e8, 1e9])
    # just outside the band's lower edge is left out, the edge itself is in
    assert halfmodel.band_minimum(frequency, np.array([0.5, 1.1, 1.2]), 1e8, 1e10) == (1.1, 1e8)
    with pytest.raises(halfmodel.ModelError, match="no sweep point"):
        halfmodel.band_minimum(frequency, np.array([1.0, 1.0, 1.0]), 2e9, 1e10)


# STACKED CASCODE BIAS
# The sparam bench of the first driver with each bias at three corners, written by the bias
# study. The bounds are the largest errors of the screen agreement on the divider (sizing
# report, Screen agreement): 0.018 dB in S21 and 0.0040 in mu. The stack's largest are 0.0067 dB,
# 0.0020 in mu_min, 0.0021 in mu_wide_min and 0.0016 in mu_cm_min (ff_cold, high mode).
S21_BOUND_DB = 0.018
MU_BOUND = 0.004
MU_FIGURES = {"mu_min": "mu_min", "mu_wide_min": "mu_wide_min", "mu_cm_min": "mu_cm_min"}


@pytest.fixture(scope="module")
def stack_sweeps():
    from athwartcap import biasstudy, design
    base = design.first_driver()
    model = {(circuit, corner): halfmodel.design_figures(biasstudy.variant(base, circuit), corner)
             for circuit in ("divider", "stack") for corner in biasstudy.CORNERS}
    return biasstudy.read_sparam(), model


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("mode", halfmodel.MODES)
def test_stack_sparam_against_ngspice(stack_sweeps, corner, mode):
    measured, model = stack_sweeps
    row, figures = measured["stack", corner, mode], model["stack", corner]
    assert figures[f"s21_{mode}_db"] == pytest.approx(row["s21_db"], abs=S21_BOUND_DB)
    for column, name in MU_FIGURES.items():
        assert figures[f"{name}_{mode}"] == pytest.approx(row[column], abs=MU_BOUND), column


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("mode", halfmodel.MODES)
def test_stack_moves_the_common_mode_as_ngspice(stack_sweeps, corner, mode):
    # The stack raises mu_cm_min by 0.011 to 0.018 over the divider in ngspice; the model's step
    # is within 0.002 of it.
    measured, model = stack_sweeps
    ngspice = measured["stack", corner, mode]["mu_cm_min"] - measured["divider", corner, mode]["mu_cm_min"]
    found = model["stack", corner][f"mu_cm_min_{mode}"] - model["divider", corner][f"mu_cm_min_{mode}"]
    assert ngspice > 0.005
    assert found == pytest.approx(ngspice, abs=0.002)


def test_stack_vca_impedance_by_hand():
    # With every capacitance at zero, a current into VCA of the common-mode half circuit sees
    # 1 / g_vca, then the CG replica, whose source MIRROR rises by i / (gm + gds + the R_BB and
    # switch path) of the CS replica and so lowers its current by gmb V(MIRROR).
    from athwartcap import biasstudy, design
    stack = biasstudy.variant(design.first_driver(), "stack")
    values, _ = halfmodel.element_values(stack, "tt", "high")
    values = {key: (0.0 if key.startswith("c") and key != "c_block" else value) for key, value in values.items()}
    network = halfmodel.network(Structure("cm", bias="stack"))
    voltage = network.solve(values, [1.0], {"vca": 1.0})[0, network.index["vca"]]
    g_bb = 1.0 / (1.0 / values["g_bb"] + 1.0 / values["g_sw"])
    mirror = 1.0 / (values["gm_replica"] + values["gds_replica"] + g_bb)
    cg = values["gm_replica_cg"] + values["gds_replica_cg"]
    ibias = mirror + (1.0 + values["gmb_replica_cg"] * mirror) / cg
    assert voltage.real == pytest.approx(1.0 / values["g_vca"] + ibias, rel=1e-3)


def test_bias_enters_the_common_mode_alone():
    for kind in halfmodel.KINDS:
        divider = halfmodel.network(Structure(kind))
        stack = halfmodel.network(Structure(kind, bias="stack"))
        same = sorted(divider.index) == sorted(stack.index)
        assert same == (kind == "dm")
    assert "mirror" in halfmodel.network(Structure("cm", bias="stack")).index


def test_unknown_bias_fails():
    with pytest.raises(halfmodel.ModelError, match="nokit is not one of divider, stack"):
        halfmodel.build(Structure("cm", bias="nokit"))


def test_stack_passives_without_r_vca_fail():
    from athwartcap import biasstudy, design
    broken = biasstudy.variant(design.first_driver(), "stack")
    del broken["resistors"]["r_vca"]
    with pytest.raises(halfmodel.ModelError, match="no resistors.r_vca"):
        halfmodel.passive_values(broken, "tt", "output")


def test_stack_passives_split_r_vca_over_both_halves():
    from athwartcap import biasstudy, design
    stack = biasstudy.variant(design.first_driver(), "stack")
    values = halfmodel.passive_values(stack, "tt", "output")
    size = stack["resistors"]["r_vca"]
    assert values["g_vca"] == pytest.approx(0.5 / passives.resistance(size["w_um"], size["l_um"], "tt"))
    assert values["c_ibias"] == pytest.approx(passives.substrate_capacitance(size["w_um"], size["l_um"], "tt") / 4)
    byp = stack["capacitors"]["c_byp"]
    assert values["c_vca"] - values["c_ibias"] == pytest.approx(passives.capacitance(byp["w_um"], byp["l_um"], "tt"))
