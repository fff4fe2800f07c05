from pathlib import Path

import numpy as np
import pytest
import skrf

from athwartcap import skrf_check, stability, touchstone
from athwartcap.skrf_check import CheckError

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["stability_unilateral.s2p", "stability_attenuator.s2p", "stability_unstable.s2p",
         "stability_driver_tt_high.s4p"]


@pytest.mark.parametrize("name", NAMES)
def test_agrees_with_scikit_rf(name):
    errors = skrf_check.compare(CASES / name)
    assert errors, name
    for figure, value in errors.items():
        assert value < skrf_check.TOLERANCE, (name, figure, value)


def test_cases_are_what_their_names_say():
    _, s, _ = touchstone.read(CASES / "stability_unilateral.s2p")
    assert np.all(s[:, 0, 1] == 0)
    assert np.allclose(stability.mu(s), 1 / np.abs(s[:, 1, 1]))
    _, s, _ = touchstone.read(CASES / "stability_attenuator.s2p")
    assert np.all(np.abs(s[:, 1, 0]) < 1) and np.allclose(s[:, 0, 1], s[:, 1, 0])
    _, s, _ = touchstone.read(CASES / "stability_unstable.s2p")
    assert stability.rollett_k(s).min() < 1 and stability.mu(s).min() < 1
    _, s, _ = touchstone.read(CASES / "stability_driver_tt_high.s4p")
    assert s.shape == (251, 4, 4)


def test_every_figure_is_compared():
    assert set(skrf_check.compare(CASES / "stability_unstable.s2p")) == {"reader", "K", "mu", "mu'"}
    four = skrf_check.compare(CASES / "stability_driver_tt_high.s4p")
    assert {"Sdd", "Scc", "Sdc", "Scd", "mu dd", "mu' dd", "K cc"} <= set(four)


def test_swapped_pairing_is_caught(tmp_path):
    # ports INN and OUTP exchanged: our conversion of the same data then differs from se2gmm's
    frequency, s, _ = touchstone.read(CASES / "stability_driver_tt_high.s4p")
    order = [0, 2, 1, 3]
    sdd, _, _, _ = stability.mixed_mode(s[:, order][:, :, order])
    network = skrf.Network(str(CASES / "stability_driver_tt_high.s4p"))
    network.se2gmm(p=2)
    assert skrf_check.matrix_error(sdd, network.s[:, :2, :2]) > 0.1


def test_circle_of_three_points():
    angles = np.linspace(0, 2 * np.pi, skrf_check.CIRCLE_POINTS)
    loci = (0.3 - 1.7j) + 0.9 * np.exp(1j * angles)
    centre, radius = skrf_check.circle(loci[:, None])
    assert centre[0] == pytest.approx(0.3 - 1.7j, abs=1e-12)
    assert radius[0] == pytest.approx(0.9, rel=1e-12)


@pytest.mark.parametrize("ours, theirs, expected", [
    ([1.0, 2.0], [1.0, 2.0 * (1 + 1e-6)], 1e-6 / (1 + 1e-6)),
    ([2.0 * (1 + 1e-6), 1.0], [2.0, 1.0], 1e-6),
    ([np.inf, 1.0], [np.inf, 1.0], 0.0),
    ([np.inf, 1.0], [5.0, 1.0], np.inf),
    ([1.0, 3.0], [1.0, -np.inf], np.inf),
])
def test_relative_error_picks_the_worst_in_either_order(ours, theirs, expected):
    assert skrf_check.relative_error(ours, theirs) == pytest.approx(expected, rel=1e-6)


def test_relative_error_bad_input_fails():
    with pytest.raises(CheckError, match="shapes"):
        skrf_check.relative_error([1.0], [1.0, 2.0])
    with pytest.raises(CheckError, match="exactly zero"):
        skrf_check.relative_error([1.0], [0.0])


@pytest.mark.parametrize("value, failures", [(0.99e-9, 0), (1.01e-9, 1)])
def test_tolerance_edge(monkeypatch, value, failures):
    monkeypatch.setattr(skrf_check, "compare", lambda path: {"mu": value, "K": 0.0})
    assert skrf_check.report(["case.s2p"], out=lambda line: None) == failures


def test_missing_and_garbled_cases_fail(tmp_path):
    with pytest.raises(touchstone.TouchstoneError, match="missing"):
        skrf_check.compare(tmp_path / "absent.s2p")
    (tmp_path / "bad.s2p").write_text("# Hz S RI R 50\n1e9 0.5 0 0.1\n")
    with pytest.raises(touchstone.TouchstoneError):
        skrf_check.compare(tmp_path / "bad.s2p")
    touchstone.write(tmp_path / "three.s3p", [1e9], np.eye(3)[None] * 0.5)
    with pytest.raises(CheckError, match="2-port and 4-port"):
        skrf_check.compare(tmp_path / "three.s3p")
