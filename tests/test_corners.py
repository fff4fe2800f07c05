import pytest

from athwartcap import corners


def test_locked_corners():
    found = {corner.name: corner for corner in corners.read()}
    assert list(found) == ["tt", "ss_hot", "ff_cold"]
    assert found["ss_hot"].header() == [".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs",
                                        ".lib cornerCAP.lib cap_wcs", ".temp 85"]
    assert found["ff_cold"].temp == -40 and found["ff_cold"].res == "wcs"


def test_missing_file(tmp_path):
    with pytest.raises(corners.CornerError, match="missing limits file"):
        corners.read(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(corners.CornerError):
        corners.read(path)


def test_file_that_is_not_text(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_bytes(b"[[corner]]\nname = 't\xe9'\n")
    with pytest.raises(corners.CornerError, match="limits.toml line 2: byte 0xe9 is not UTF-8 text"):
        corners.read(path)


def test_corner_without_temperature(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 3.3\nres = 'typ'\ncap = 'typ'\n")
    with pytest.raises(corners.CornerError, match="lacks temp"):
        corners.read(path)


def test_unknown_corner():
    with pytest.raises(corners.CornerError, match="no corner nokit, only tt, ss_hot, ff_cold$"):
        corners.find("nokit")


def test_locked_rows():
    found = {row.name: row for row in corners.rows()}
    assert found["mu_min_high"].minimum == 1.05 and found["mu_min_high"].figure == "sparam.mu_min_high"
    assert found["idd_ratio"].maximum == 0.8 and not found["idd_ratio"].stretch
    assert found["idd_ratio_stretch"].maximum == 0.6 and found["idd_ratio_stretch"].stretch
    assert found["idd_ratio_stretch"].figure == found["idd_ratio"].figure


def test_row_without_bounds(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 'gain'\nfigure = 'sparam.gain'\n")
    with pytest.raises(corners.CornerError, match="neither min nor max"):
        corners.rows(path)


def test_row_with_a_text_bound(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]\nname = 'gain'\nfigure = 'sparam.gain'\nmin = '12'\n")
    with pytest.raises(corners.CornerError, match="not a number"):
        corners.rows(path)


def test_rows_of_a_garbled_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\n")
    with pytest.raises(corners.CornerError):
        corners.rows(path)
