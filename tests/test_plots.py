from pathlib import Path

import pytest

from athwartcap import plots

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "sparam_tt"


def test_mu_limits_come_from_the_lock():
    assert plots.mu_limits() == [1.0, 1.05]


def test_limits_without_a_mu_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "idd_high_ma"\nmax = 45\n')
    with pytest.raises(ValueError, match="no mu row"):
        plots.mu_limits(path)


def test_sparam_plot_is_written(tmp_path):
    out = tmp_path / "sparam.png"
    plots.sparam(FIXTURE, out, "fixture")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sparam_plot_of_a_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="not a sparam run folder"):
        plots.sparam(tmp_path, tmp_path / "sparam.png", "none")
